# Reduction of stripline_coarse

Made by `fewer-nodes reduce tests/cases/stripline_coarse.spice` from tests/cases/stripline_coarse.spice, with f_max 4e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 8 | 270 |
| C | 15 | 125 |
| L | 8 | 121 |
| K | 28 | 0 |
| elements | 59 | 516 |
| nodes | 19 | 236 |
| devices | 0 | 0 |

The assembled network has 10 nodes off the datum and 8 branches, of which 10 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 1 |
| admittance error | 4 |

Passivity: not tested, the positive-realness test of fitted models is not built yet.
Fit: 5 of 8 distinct poles (-4.078e+05, -6.942e+05, -9.76e+05, -1.662e+06, -1.824e+06 rad/s), m = 2 gave 1.186e+03; m = 3 gave 2.741e+00; m = 4 gave 1.792e-02; m = 5 gave 7.303e-03. Small arms: 50 solved again without them, 0 folded, 0 kept because the error would pass the limit.
Largest relative error of the model against Y1: DC conductance 5.802e-12, grounded capacitance 1.151e-06.
Port-admittance error up to f_max: at most 7.304e-03 (20 frequencies), after 2 promotion passes.
