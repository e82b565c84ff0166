# Reduction of stripline_fine

Made by `fewer-nodes reduce tests/cases/stripline_fine.spice` from tests/cases/stripline_fine.spice, with f_max 1e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 32 | 155 |
| C | 51 | 74 |
| L | 32 | 74 |
| K | 496 | 0 |
| elements | 611 | 303 |
| nodes | 67 | 138 |
| devices | 0 | 0 |

The assembled network has 34 nodes off the datum and 32 branches, of which 8 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| admittance error | 3 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -6.885e-13 S at 2.057e+04 Hz (round-off floor -3.487e-12).
Fit: 6 of 6 distinct poles (-4.098e+05, -7.085e+05, -1.217e+06, -1.383e+06, -1.443e+06, -1.536e+06 rad/s). Small arms of the written order: 0 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | admittance error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 1.911e+02 | | | over the limit |
| 3 | 1.089e+00 | | | over the limit |
| 4 | 1.792e-02 | | | over the limit |
| 5 | 5.829e-03 | -4.555e-04 S at 4.338e+05 Hz | 20 passes, 20.3 s, to -9.346e-07 S (D -3.360e-12 S, E 2.027e-13 F) | not passive after 20 passes: the least eigenvalue of Re Y is -9.346e-07 S at 6.474e+05 Hz, below -3.487e-12 |
| 6 | 5.828e-03 | -6.885e-13 S at 2.057e+04 Hz | not needed | written |

Largest relative error of the model against Y1: DC conductance 8.380e-15, grounded capacitance 1.841e-06.
Port-admittance error up to f_max: at most 5.828e-03 (20 frequencies), after 2 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
