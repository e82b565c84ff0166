# Reduction of rc_wire_li1

Made by `fewer-nodes reduce tests/cases/rc_wire_li1.spice` from tests/cases/rc_wire_li1.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 50 | 16 |
| C | 51 | 17 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 101 | 33 |
| nodes | 52 | 18 |
| devices | 0 | 0 |

Element ratio 0.327 and node ratio 0.346, reduced against full, in 0.38 s of fewer-nodes reduce after 3 promotion passes.

The assembled network has 51 nodes off the datum and 50 branches, of which 17 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 2 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 15 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is 1.062e-18 at 0 Hz (round-off floor -3.251e-17).
Largest relative error of the model against Y1: DC conductance 2.239e-16, grounded capacitance 1.826e-16.
Port-admittance error from f_max/1e3 to f_max: at most 2.979e-03 (20 frequencies), after 3 promotion passes.
SPEF: written.

Moments of 1 sinks, reduced against full: worst Elmore difference -3.815e-16 (line/sink1), worst D2M difference -3.726e-04 (line/sink1).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| line | sink1 | 33.8823 | 33.8823 | 25.7260 | 25.7164 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 17 super nodes | 33 | 2.979e-03 | 0.006 |
| PRIMA | 16 states and the ports | 188 | 1.705e-14 | 0.008 |
