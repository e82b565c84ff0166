# Reduction of sky130_fd_sc_hd__a221oi_1

Made by `fewer-nodes reduce build/extracted/sky130_fd_sc_hd__a221oi_1.spice` from build/extracted/sky130_fd_sc_hd__a221oi_1.spice, with f_max 1e+11 Hz and datum VNB.

| count | full | reduced |
|---|---|---|
| R | 49 | 52 |
| C | 87 | 74 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 136 | 126 |
| nodes | 63 | 50 |
| devices | 10 | 10 |

The assembled network has 62 nodes off the datum and 49 branches, of which 49 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 49 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is -1.043e-17 at 0 Hz (round-off floor -5.482e-16).
Largest relative error of the model against Y1: DC conductance 1.047e-14, grounded capacitance 3.178e-15.
Port-admittance error up to f_max: at most 1.195e-03 (20 frequencies), after 0 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
