# Reduction of coupled_wires_2

Made by `fewer-nodes reduce tests/cases/coupled_wires_2.spice` from tests/cases/coupled_wires_2.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 200 | 8 |
| C | 303 | 23 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 503 | 31 |
| nodes | 203 | 11 |
| devices | 0 | 0 |

Element ratio 0.062 and node ratio 0.054, reduced against full, in 0.53 s of fewer-nodes reduce after 5 promotion passes.

The assembled network has 202 nodes off the datum and 200 branches, of which 10 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 4 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 6 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is 1.315e-18 at 0 Hz (round-off floor -1.800e-16).
Largest relative error of the model against Y1: DC conductance 1.704e-15, grounded capacitance 8.415e-16.
Port-admittance error from f_max/1e3 to f_max: at most 6.986e-03 (20 frequencies), after 5 promotion passes.
SPEF: written.

Moments of 2 sinks, reduced against full: worst Elmore difference +2.149e-15 (track1/sink1), worst D2M difference -5.461e-03 (track2/sink2).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| track1 | sink1 | 3.5714 | 3.5714 | 2.6308 | 2.6164 |
| track2 | sink2 | 3.5714 | 3.5714 | 2.6308 | 2.6164 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 10 super nodes | 31 | 6.986e-03 | 0.006 |
| PRIMA | 8 states and the ports | 105 | 1.067e-06 | 0.007 |
