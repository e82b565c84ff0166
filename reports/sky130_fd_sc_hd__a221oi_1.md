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

Element ratio 0.926 and node ratio 0.794, reduced against full, in 0.16 s of fewer-nodes reduce after 0 promotion passes.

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
Largest relative error of the model against Y1: DC conductance 1.047e-14, grounded capacitance 2.143e-15.
Port-admittance error from f_max/1e3 to f_max: at most 1.195e-03 (20 frequencies), after 0 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.

## Delay and slew errors, reduced against full

Made by `fewer-nodes histograms sky130_fd_sc_hd__a221oi_1 --records build/reports --corners tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95 --report build/reports/sky130_fd_sc_hd__a221oi_1.md --plot build/reports/sky130_fd_sc_hd__a221oi_1.errors.png` from build/reports/sky130_fd_sc_hd__a221oi_1.reduction.tt_025C_1v80.json, build/reports/sky130_fd_sc_hd__a221oi_1.reduction.ss_n40C_1v60.json, build/reports/sky130_fd_sc_hd__a221oi_1.reduction.ff_n40C_1v95.json. The histograms are drawn in build/reports/sky130_fd_sc_hd__a221oi_1.errors.png.

Each error is (reduced - full) / full of the delay or output slew of the slowest side state of an arc and output edge, at the grid midpoints that benches/reduction.py compares. The bound is the larger of 5 percent and 2 ps, so a point past 5 percent still passes where its full value is under 40 ps. The worst ratio to the bound is the verdict.

| corner | delay points | slew points | delay error (percent) | slew error (percent) | worst ratio | worst point |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 90 | 90 | -0.00177 to +0.000861 | -0.000464 to +0.0015 | 0.000354 | B2 to Y rise negative_unate delay, side state A1=1 A2=0 B1=1 C1=0, at 988.0 ps and 1.51 fF, -0.00177 percent |
| ss_n40C_1v60 | 90 | 90 | -0.000603 to +0.000854 | -0.000304 to +0.00243 | 0.00045 | C1 to Y fall negative_unate slew, side state A1=1 A2=0 B1=1 B2=0, at 35.0 ps and 1.51 fF, +0.00243 percent |
| ff_n40C_1v95 | 90 | 90 | -0.000702 to +0.000644 | -0.000256 to +0.00275 | 0.000548 | C1 to Y fall negative_unate slew, side state A1=1 A2=0 B1=1 B2=0, at 35.0 ps and 6.55 fF, +0.00274 percent |

Bins are 0.5 percent wide and hold their lower edge.

| error (percent) | delay tt_025C_1v80 | delay ss_n40C_1v60 | delay ff_n40C_1v95 | slew tt_025C_1v80 | slew ss_n40C_1v60 | slew ff_n40C_1v95 |
|---|---|---|---|---|---|---|
| -0.5 to +0.0 | 3 | 3 | 6 | 7 | 8 | 5 |
| +0.0 to +0.5 | 87 | 87 | 84 | 83 | 82 | 85 |
