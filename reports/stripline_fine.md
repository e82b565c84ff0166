# Reduction of stripline_fine

Made by `fewer-nodes reduce tests/cases/stripline_fine.spice` from tests/cases/stripline_fine.spice, with f_max 1e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 32 | 731 |
| C | 51 | 386 |
| L | 32 | 323 |
| K | 496 | 0 |
| elements | 611 | 1440 |
| nodes | 67 | 642 |
| devices | 0 | 0 |

Element ratio 2.357 and node ratio 9.582, reduced against full, in 61.31 s of fewer-nodes reduce after 9 promotion passes.

The assembled network has 34 nodes off the datum and 32 branches, of which 15 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| model error | 10 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -1.203e-12 S at 3619 Hz (round-off floor -1.402e-11).
Fit: 6 of 13 distinct poles (-4.068e+05, -6.756e+05, -9.26e+05, -2.157e+06, -2.309e+06, -2.502e+06 rad/s). Small arms of the written order: 20 solved again without them, 0 folded, 1 kept because the error would pass the limit.

| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 6.740e+02 | | | over the limit |
| 3 | 2.682e+00 | | | over the limit |
| 4 | 2.480e-02 | | | over the limit |
| 5 | 9.366e-03 | -1.913e-11 S at 3.41e+04 Hz | 14 passes, 40.1 s, to -1.385e-11 S (D -6.603e-12 S, E 3.044e-14 F) | enforcement took the error to 4.254% |
| 6 | 9.518e-03 | -5.795e-08 S at 1.118e+05 Hz | 10 passes, 18.3 s, to -1.203e-12 S (D -3.313e-13 S, E 2.586e-14 F) | written |

Largest relative error of the model against Y1: DC conductance 1.467e-15, grounded capacitance 1.527e-05.
Port-admittance error from f_max/1e3 to f_max: at most 2.941e-03 (20 frequencies), after 9 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 7.302e-03 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 5.678e-03 of each pair's own in-band peak at most.
Promotion and the fit order meet the worst of these figures and the admittance error.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
