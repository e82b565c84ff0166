# Reduction of stripline_coarse

Made by `fewer-nodes reduce tests/cases/stripline_coarse.spice` from tests/cases/stripline_coarse.spice, with f_max 4e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 8 | 337 |
| C | 15 | 145 |
| L | 8 | 162 |
| K | 28 | 0 |
| elements | 59 | 644 |
| nodes | 19 | 303 |
| devices | 0 | 0 |

The assembled network has 10 nodes off the datum and 8 branches, of which 10 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 1 |
| admittance error | 4 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -6.774e-13 S at 9628 Hz (round-off floor -4.359e-12).
Fit: 8 of 8 distinct poles (-4.078e+05, -6.942e+05, -9.76e+05, -1.256e+06, -1.363e+06, -1.49e+06, -1.662e+06, -1.824e+06 rad/s). Small arms of the written order: 0 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | admittance error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 1.186e+03 | | | over the limit |
| 3 | 2.741e+00 | | | over the limit |
| 4 | 1.792e-02 | | | over the limit |
| 5 | 7.303e-03 | -1.547e+00 S at 1.2e+05 Hz | 20 passes, 43.4 s, to -2.217e-06 S (D 1.096e-14 S, E 1.767e-13 F) | not passive after 20 passes: the least eigenvalue of Re Y is -2.217e-06 S at 1.122e+05 Hz, below -4.359e-12 |
| 6 | 2.237e-06 | -8.893e-04 S at 2.823e+05 Hz | 20 passes, 25.2 s, to -1.443e-08 S (D 2.708e-12 S, E 1.765e-13 F) | not passive after 20 passes: the least eigenvalue of Re Y is -1.443e-08 S at 1.329e+05 Hz, below -4.359e-12 |
| 7 | 1.151e-06 | -3.287e-06 S at 8.635e+04 Hz | 20 passes, 30.5 s, to -9.087e-08 S (D 3.780e-11 S, E 1.766e-13 F) | not passive after 20 passes: the least eigenvalue of Re Y is -9.087e-08 S at 1.157e+05 Hz, below -4.359e-12 |
| 8 | 2.863e-15 | -6.774e-13 S at 9628 Hz | not needed | written |

Largest relative error of the model against Y1: DC conductance 8.380e-16, grounded capacitance 9.204e-07.
Port-admittance error up to f_max: at most 2.863e-15 (20 frequencies), after 2 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
