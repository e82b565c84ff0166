# Reduction of coupled_lines_4ghz

Made by `fewer-nodes reduce tests/cases/coupled_lines_4ghz.spice` from tests/cases/coupled_lines_4ghz.spice, with f_max 4e+09 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 40 | 263 |
| C | 63 | 124 |
| L | 40 | 141 |
| K | 20 | 0 |
| elements | 163 | 528 |
| nodes | 83 | 245 |
| devices | 0 | 0 |

Element ratio 3.239 and node ratio 2.952, reduced against full, in 2.75 s of fewer-nodes reduce after 9 promotion passes.

The assembled network has 42 nodes off the datum and 40 branches, of which 42 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 4 |
| datum net | 0 |
| named | 0 |
| electrical length | 0 |
| model error | 38 |

Passivity: passive, every pole is negative, D and E are non-negative and the least eigenvalue of Re Y is -3.598e-15 S at 5.945e+04 Hz (round-off floor -7.419e-14).
Fit: 2 of 2 distinct poles (-7.692e+08, -1.429e+09 rad/s). Small arms of the written order: 0 solved again without them, 0 folded, 0 kept because the error would pass the limit.

| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | enforcement | outcome |
|---|---|---|---|---|
| 2 | 1.704e-11 | -3.598e-15 S at 5.945e+04 Hz | not needed | written |

Largest relative error of the model against Y1: DC conductance 3.109e-15, grounded capacitance 5.170e-12.
Port-admittance error from f_max/1e3 to f_max: at most 3.873e-14 (20 frequencies), after 9 promotion passes.
Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by 1.704e-11 of the larger of its own size and a hundredth of its row's largest.
Response of the case's bench at its observed pairs: off by 8.171e-13 of each pair's own in-band peak at most.
Promotion and the fit order meet the worst of these figures and the admittance error.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
