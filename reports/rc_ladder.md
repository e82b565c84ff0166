# Reduction of rc_ladder

Made by `fewer-nodes reduce tests/cases/rc_ladder.spice` from tests/cases/rc_ladder.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 3 | 2 |
| C | 3 | 3 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 6 | 5 |
| nodes | 5 | 4 |
| devices | 0 | 0 |

Element ratio 0.833 and node ratio 0.800, reduced against full, in 0.33 s of fewer-nodes reduce after 1 promotion passes.

The assembled network has 4 nodes off the datum and 3 branches, of which 3 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 2 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 1 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is 2.538e-19 at 0 Hz (round-off floor -6.661e-18).
Largest relative error of the model against Y1: DC conductance 2.602e-16, grounded capacitance 0.000e+00.
Port-admittance error from f_max/1e3 to f_max: at most 3.144e-03 (20 frequencies), after 1 promotion passes.
SPEF: written.

Moments of 1 sinks, reduced against full: worst Elmore difference -4.847e-16 (ladder/Q), worst D2M difference -8.937e-03 (ladder/Q).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| ladder | Q | 2.5000 | 2.5000 | 1.8439 | 1.8274 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 3 super nodes | 5 | 3.144e-03 | 0.007 |
| PRIMA | 2 states and the ports | 13 | 1.052e-15 | 0.007 |
