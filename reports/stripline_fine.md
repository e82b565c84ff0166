# Reduction of stripline_fine

Made by `fewer-nodes reduce tests/cases/stripline_fine.spice` from tests/cases/stripline_fine.spice, with f_max 1e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 32 | 173 |
| C | 51 | 85 |
| L | 32 | 74 |
| K | 496 | 0 |
| elements | 611 | 332 |
| nodes | 67 | 149 |
| devices | 0 | 0 |

The assembled network has 34 nodes off the datum and 32 branches, of which 8 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| admittance error | 3 |

Passivity: not tested, the positive-realness test of fitted models is not built yet.
Fit: 5 of 6 distinct poles (-4.098e+05, -7.085e+05, -1.217e+06, -1.443e+06, -1.536e+06 rad/s), m = 2 gave 1.911e+02; m = 3 gave 1.089e+00; m = 4 gave 1.792e-02; m = 5 gave 5.829e-03. Small arms: 40 solved again without them, 0 folded, 0 kept because the error would pass the limit.
Largest relative error of the model against Y1: DC conductance 5.257e-13, grounded capacitance 6.136e-06.
Port-admittance error up to f_max: at most 5.829e-03 (20 frequencies), after 2 promotion passes.
