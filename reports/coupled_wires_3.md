# Reduction of coupled_wires_3

Made by `fewer-nodes reduce tests/cases/coupled_wires_3.spice` from tests/cases/coupled_wires_3.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 300 | 12 |
| C | 505 | 41 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 805 | 53 |
| nodes | 304 | 16 |
| devices | 0 | 0 |

Element ratio 0.066 and node ratio 0.053, reduced against full, in 0.98 s of fewer-nodes reduce after 8 promotion passes.

The assembled network has 303 nodes off the datum and 300 branches, of which 15 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 6 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 9 |
| fill rule | 0 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is 2.015e-18 at 0 Hz (round-off floor -2.699e-16).
Largest relative error of the model against Y1: DC conductance 1.704e-15, grounded capacitance 8.415e-16.
Port-admittance error from f_max/1e3 to f_max: at most 8.718e-03 (20 frequencies), after 8 promotion passes.
SPEF: written.

Moments of 3 sinks, reduced against full: worst Elmore difference +2.352e-15 (track2/sink2), worst D2M difference -5.461e-03 (track3/sink3).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| track1 | sink1 | 3.5714 | 3.5714 | 2.6308 | 2.6164 |
| track2 | sink2 | 4.4643 | 4.4643 | 3.2618 | 3.2446 |
| track3 | sink3 | 3.5714 | 3.5714 | 2.6308 | 2.6164 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 15 super nodes | 53 | 8.718e-03 | 0.006 |
| PRIMA | 12 states and the ports | 228 | 2.201e-06 | 0.008 |
