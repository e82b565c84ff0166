# Reduction of stripline_coarse

Made by `fewer-nodes reduce tests/cases/stripline_coarse.spice` from tests/cases/stripline_coarse.spice, with f_max 4e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 8 | 270 |
| C | 15 | 120 |
| L | 8 | 121 |
| K | 28 | 0 |
| elements | 59 | 511 |
| nodes | 19 | 236 |
| devices | 0 | 0 |

Element ratio 8.661 and node ratio 12.421, reduced against full, in 2.10 s of fewer-nodes reduce after 2 promotion passes.

The assembled network has 10 nodes off the datum and 8 branches, of which 10 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| electrical length | 1 |
| model error | 4 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -7.496e-13 S at 6120 Hz (round-off floor -4.359e-12).
Fit: 5 of 8 distinct poles (-4.078e+05, -6.942e+05, -9.76e+05, -1.662e+06, -1.824e+06 rad/s). Small arms of the written order: 31 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 1.187e+03 | | | over the limit |
| 3 | 3.713e+00 | | | over the limit |
| 4 | 1.632e-02 | | | over the limit |
| 5 | 1.299e-03 | -5.789e-11 S at 1.103e+05 Hz | 1 passes, 1.2 s, to -7.496e-13 S (D -5.861e-14 S, E 1.767e-13 F) | written |

Largest relative error of the model against Y1: DC conductance 1.048e-15, grounded capacitance 7.862e-07.
Port-admittance error from f_max/1e3 to f_max: at most 1.884e-04 (20 frequencies), after 2 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 1.635e-03 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 1.105e-04 of each pair's own in-band peak at most.
Promotion and the fit order meet the worst of these figures and the admittance error.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
