# Reduction of rc_tree_balanced

Made by `fewer-nodes reduce tests/cases/rc_tree_balanced.spice` from tests/cases/rc_tree_balanced.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 128 | 30 |
| C | 129 | 21 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 257 | 51 |
| nodes | 130 | 22 |
| devices | 0 | 0 |

Element ratio 0.198 and node ratio 0.169, reduced against full, in 0.31 s of fewer-nodes reduce after 0 promotion passes.

The assembled network has 129 nodes off the datum and 128 branches, of which 21 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 17 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 4 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is -1.570e-17 at 2.44e+04 Hz (round-off floor -7.890e-16).
Largest relative error of the model against Y1: DC conductance 1.363e-15, grounded capacitance 2.528e-16.
Port-admittance error from f_max/1e3 to f_max: at most 3.332e-03 (20 frequencies), after 0 promotion passes.
SPEF: written.

Moments of 16 sinks, reduced against full: worst Elmore difference +6.602e-14 (tree/sink6), worst D2M difference -3.307e-02 (tree/sink13).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| tree | sink1 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink2 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink3 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink4 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink5 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink6 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink7 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink8 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink9 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink10 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink11 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink12 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink13 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink14 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink15 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |
| tree | sink16 | 2.3186 | 2.3186 | 1.6740 | 1.6187 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 21 super nodes | 51 | 3.332e-03 | 0.008 |
| PRIMA | 17 states and the ports | 629 | 4.312e-05 | 0.028 |
