# Reduction of rc_mesh_10x10

Made by `fewer-nodes reduce tests/cases/rc_mesh_10x10.spice` from tests/cases/rc_mesh_10x10.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 180 | 165 |
| C | 100 | 38 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 280 | 203 |
| nodes | 101 | 39 |
| devices | 0 | 0 |

Element ratio 0.725 and node ratio 0.386, reduced against full, in 0.44 s of fewer-nodes reduce after 0 promotion passes.

The assembled network has 100 nodes off the datum and 180 branches, of which 38 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 5 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 33 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is -4.149e-16 at 2.87e+04 Hz (round-off floor -8.129e-15).
Largest relative error of the model against Y1: DC conductance 3.692e-16, grounded capacitance 2.326e-16.
Port-admittance error from f_max/1e3 to f_max: at most 3.734e-04 (20 frequencies), after 0 promotion passes.
SPEF: written.

Moments of 4 sinks, reduced against full: worst Elmore difference +3.362e-14 (grid/sink4), worst D2M difference -2.965e-03 (grid/sink2).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| grid | sink1 | 0.8399 | 0.8399 | 0.5937 | 0.5920 |
| grid | sink2 | 0.8399 | 0.8399 | 0.5937 | 0.5920 |
| grid | sink3 | 0.9075 | 0.9075 | 0.6641 | 0.6623 |
| grid | sink4 | 0.8381 | 0.8381 | 0.5916 | 0.5898 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 38 super nodes | 203 | 3.734e-04 | 0.007 |
| PRIMA | 35 states and the ports | 1445 | 1.382e-15 | 0.017 |
