# Reduction of stripline_fine

Made by `fewer-nodes reduce tests/cases/stripline_fine.spice` from tests/cases/stripline_fine.spice, with f_max 1e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 32 | 127 |
| C | 51 | 78 |
| L | 32 | 57 |
| K | 496 | 0 |
| elements | 611 | 262 |
| nodes | 67 | 108 |
| devices | 0 | 0 |

The assembled network has 34 nodes off the datum and 32 branches, of which 8 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| admittance error | 3 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -5.256e-13 S at 1.474e+04 Hz (round-off floor -3.487e-12).
Fit: 4 of 6 distinct poles (-4.098e+05, -7.085e+05, -1.443e+06, -1.536e+06 rad/s). Small arms of the written order: 4 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | admittance error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 2.025e+02 | | | over the limit |
| 3 | 9.847e-01 | | | over the limit |
| 4 | 5.630e-03 | -9.212e-04 S at 1e+09 Hz | 2 passes, 5.3 s, to -5.256e-13 S (D 1.323e-14 S, E 9.059e-14 F) | written |

Largest relative error of the model against Y1: DC conductance 1.048e-15, grounded capacitance 4.909e-06.
Port-admittance error up to f_max: at most 8.067e-03 (20 frequencies), after 2 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 7.451e-02 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 2.670e-02 of each pair's own in-band peak at most. Neither figure bounds promotion or the fit order yet.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
