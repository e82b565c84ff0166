# Reduction of stripline_fine

Made by `fewer-nodes reduce tests/cases/stripline_fine.spice` from tests/cases/stripline_fine.spice, with f_max 1e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 32 | 731 |
| C | 51 | 358 |
| L | 32 | 326 |
| K | 496 | 0 |
| elements | 611 | 1415 |
| nodes | 67 | 642 |
| devices | 0 | 0 |

The assembled network has 34 nodes off the datum and 32 branches, of which 15 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| model error | 10 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -1.475e-12 S at 5.498e+04 Hz (round-off floor -1.402e-11).
Fit: 6 of 13 distinct poles (-4.068e+05, -6.756e+05, -9.26e+05, -2.157e+06, -2.309e+06, -2.502e+06 rad/s). Small arms of the written order: 18 solved again without them, 0 folded, 1 kept because the error would pass the limit.

| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 6.740e+02 | | | over the limit |
| 3 | 2.682e+00 | | | over the limit |
| 4 | 2.466e-02 | | | over the limit |
| 5 | 9.083e-03 | -2.409e-11 S at 3.394e+04 Hz | 7 passes, 69.7 s, to -9.024e-12 S (D -9.568e-14 S, E 3.924e-14 F) | enforcement took the error to 2.619% |
| 6 | 9.355e-03 | -1.378e-09 S at 1.122e+05 Hz | 3 passes, 11.8 s, to -1.475e-12 S (D -2.602e-13 S, E 9.981e-14 F) | written |

Largest relative error of the model against Y1: DC conductance 1.886e-15, grounded capacitance 1.008e-05.
Port-admittance error up to f_max: at most 1.584e-03 (20 frequencies), after 9 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 8.966e-03 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 2.679e-03 of each pair's own in-band peak at most.
Promotion and the fit order meet the worst of these figures and the admittance error.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
