# Reduction of stripline_coarse

Made by `fewer-nodes reduce tests/cases/stripline_coarse.spice` from tests/cases/stripline_coarse.spice, with f_max 4e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 8 | 270 |
| C | 15 | 123 |
| L | 8 | 121 |
| K | 28 | 0 |
| elements | 59 | 514 |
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

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -6.639e-13 S at 7352 Hz (round-off floor -4.359e-12).
Fit: 5 of 8 distinct poles (-4.078e+05, -6.942e+05, -9.76e+05, -1.662e+06, -1.824e+06 rad/s). Small arms of the written order: 24 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | admittance error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 1.187e+03 | | | over the limit |
| 3 | 2.745e+00 | | | over the limit |
| 4 | 7.206e-03 | -8.372e-04 S at 4e+09 Hz | 1 passes, 4.4 s, to -7.392e-13 S (D -8.632e-14 S, E 1.718e-13 F) | enforcement took the error to 4.140% |
| 5 | 2.039e-04 | -6.224e-10 S at 1.854e+05 Hz | 7 passes, 23.7 s, to -6.639e-13 S (D -1.086e-13 S, E 1.767e-13 F) | written |

Largest relative error of the model against Y1: DC conductance 6.285e-16, grounded capacitance 1.074e-06.
Port-admittance error up to f_max: at most 2.001e-03 (20 frequencies), after 2 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 8.614e-03 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 1.021e-03 of each pair's own in-band peak at most. Neither figure bounds promotion or the fit order yet.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
