# Reduction of sky130_fd_sc_hd__sdfrtp_4

Made by `fewer-nodes reduce build/extracted/sky130_fd_sc_hd__sdfrtp_4.spice` from build/extracted/sky130_fd_sc_hd__sdfrtp_4.spice, with f_max 1e+11 Hz and datum VNB.

| count | full | reduced |
|---|---|---|
| R | 386 | 308 |
| C | 355 | 214 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 741 | 522 |
| nodes | 352 | 211 |
| devices | 42 | 42 |

Element ratio 0.704 and node ratio 0.599, reduced against full, in 1.06 s of fewer-nodes reduce after 0 promotion passes.

The assembled network has 351 nodes off the datum and 386 branches, of which 210 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 177 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 33 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is -1.389e-17 at 1.32e+11 Hz (round-off floor -3.529e-13).
Largest relative error of the model against Y1: DC conductance 3.505e-14, grounded capacitance 1.981e-15.
Port-admittance error from f_max/1e3 to f_max: at most 1.178e-03 (20 frequencies), after 0 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
