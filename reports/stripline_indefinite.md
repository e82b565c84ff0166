# Reduction of stripline_indefinite

Made by `fewer-nodes reduce tests/cases/stripline_indefinite.spice` from tests/cases/stripline_indefinite.spice, with f_max 2e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 8 | 315 |
| C | 15 | 177 |
| L | 8 | 148 |
| K | 28 | 0 |
| elements | 59 | 640 |
| nodes | 19 | 281 |
| devices | 0 | 0 |

Element ratio 10.847 and node ratio 14.789, reduced against full, in 2.00 s of fewer-nodes reduce after 3 promotion passes.

The assembled network has 10 nodes off the datum and 8 branches, of which 10 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| model error | 5 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -6.792e-13 S at 2.239e+04 Hz (round-off floor -4.359e-12).
Fit: 6 of 8 distinct poles (-4.078e+05, -6.942e+05, -9.76e+05, -1.49e+06, -1.662e+06, -1.824e+06 rad/s). Small arms of the written order: 0 solved again without them, 0 folded, 17 kept because the error would pass the limit.

| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 6 | 8.539e-03 | -2.385e-04 S at 2e+09 Hz | 2 passes, 1.3 s, to -6.792e-13 S (D 1.102e-20 S, E 6.737e-15 F) | written |

Largest relative error of the model against Y1: DC conductance 1.048e-15, grounded capacitance 6.328e-07.
Port-admittance error from f_max/1e3 to f_max: at most 3.791e-03 (20 frequencies), after 3 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 8.420e-03 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 6.230e-03 of each pair's own in-band peak at most.
Promotion and the fit order meet the worst of these figures and the admittance error.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
