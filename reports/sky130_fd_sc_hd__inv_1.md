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

Element ratio 0.886 and node ratio 0.875, reduced against full, in 0.13 s of fewer-nodes reduce after 0 promotion passes.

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
Largest relative error of the model against Y1: DC conductance 6.564e-16, grounded capacitance 3.769e-16.
Port-admittance error from f_max/1e3 to f_max: at most 4.942e-04 (20 frequencies), after 0 promotion passes.
SPEF: not written, because the netlist names no nets or pins, as a cell's parasitics do; they go to the characteriser with its devices.

## Delay and slew errors, reduced against full

Made by `fewer-nodes histograms sky130_fd_sc_hd__inv_1 --records build/reports --corners tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95 --report build/reports/sky130_fd_sc_hd__inv_1.md --plot build/reports/sky130_fd_sc_hd__inv_1.errors.png` from build/reports/sky130_fd_sc_hd__inv_1.reduction.tt_025C_1v80.json, build/reports/sky130_fd_sc_hd__inv_1.reduction.ss_n40C_1v60.json, build/reports/sky130_fd_sc_hd__inv_1.reduction.ff_n40C_1v95.json. The histograms are drawn in build/reports/sky130_fd_sc_hd__inv_1.errors.png.

Each error is (reduced - full) / full of the delay or output slew of the slowest side state of an arc and output edge, at the grid midpoints that benches/reduction.py compares. The bound is the larger of 5 percent and 2 ps, so a point past 5 percent still passes where its full value is under 40 ps. The worst ratio to the bound is the verdict.

| corner | delay points | slew points | delay error (percent) | slew error (percent) | worst ratio | worst point |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 18 | 18 | +0 to +0 | +0 to +0.00109 | 0.000218 | A to Y fall negative_unate slew, side state none, at 185.9 ps and 14.49 fF, +0.00109 percent |
| ss_n40C_1v60 | 18 | 18 | +0 to +0 | -0.000187 to +0 | 3.73e-05 | A to Y rise negative_unate slew, side state none, at 35.0 ps and 2.12 fF, -0.000187 percent |
| ff_n40C_1v95 | 18 | 18 | +0 to +0.000167 | -0.000654 to +0 | 5e-05 | A to Y fall negative_unate slew, side state none, at 35.0 ps and 2.12 fF, -0.000654 percent |

Bins are 0.5 percent wide and hold their lower edge.

| error (percent) | delay tt_025C_1v80 | delay ss_n40C_1v60 | delay ff_n40C_1v95 | slew tt_025C_1v80 | slew ss_n40C_1v60 | slew ff_n40C_1v95 |
|---|---|---|---|---|---|---|
| -0.5 to +0.0 | 0 | 0 | 0 | 0 | 1 | 2 |
| +0.0 to +0.5 | 18 | 18 | 18 | 18 | 17 | 16 |
