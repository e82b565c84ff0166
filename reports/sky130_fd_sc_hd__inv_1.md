# Reduction of sky130_fd_sc_hd__inv_1

Made by `fewer-nodes reduce build/extracted/sky130_fd_sc_hd__inv_1.spice` from build/extracted/sky130_fd_sc_hd__inv_1.spice, with f_max 1e+11 Hz and datum VNB.

| count | full | reduced |
|---|---|---|
| R | 11 | 9 |
| C | 24 | 22 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 35 | 31 |
| nodes | 16 | 14 |
| devices | 2 | 2 |

The assembled network has 15 nodes off the datum and 11 branches, of which 13 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 13 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is -6.161e-19 at 0 Hz (round-off floor -4.767e-17).
Largest relative error of the model against Y1: DC conductance 6.564e-16, grounded capacitance 7.598e-16.
Port-admittance error up to f_max: at most 4.942e-04 (20 frequencies), after 0 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.
