# Reduction of rc_tree_unbalanced

Made by `fewer-nodes reduce tests/cases/rc_tree_unbalanced.spice` from tests/cases/rc_tree_unbalanced.spice, with f_max 1.5e+10 Hz and datum 0.

| count | full | reduced |
|---|---|---|
| R | 142 | 16 |
| C | 143 | 12 |
| L | 0 | 0 |
| K | 0 | 0 |
| elements | 285 | 28 |
| nodes | 144 | 13 |
| devices | 0 | 0 |

Element ratio 0.098 and node ratio 0.090, reduced against full, in 0.28 s of fewer-nodes reduce after 0 promotion passes.

The assembled network has 143 nodes off the datum and 142 branches, of which 12 nodes are kept as super nodes.

| super nodes | count |
|---|---|
| port | 11 |
| datum net | 0 |
| named | 0 |
| island rule | 0 |
| admittance error | 0 |
| fill rule | 1 |

Passivity: passive, pure RC with non-negative elements; least eigenvalue of Re Y over 202 frequencies is 1.301e-17 at 0 Hz (round-off floor -8.264e-16).
Largest relative error of the model against Y1: DC conductance 1.740e-15, grounded capacitance 8.562e-16.
Port-admittance error from f_max/1e3 to f_max: at most 3.329e-03 (20 frequencies), after 0 promotion passes.
SPEF: written.

Moments of 10 sinks, reduced against full: worst Elmore difference +5.662e-14 (tree/sink7), worst D2M difference -8.628e-02 (tree/sink1).

| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |
|---|---|---|---|---|---|
| tree | sink1 | 0.0838 | 0.0838 | 0.0636 | 0.0581 |
| tree | sink2 | 0.3735 | 0.3735 | 0.2354 | 0.2312 |
| tree | sink3 | 0.3667 | 0.3667 | 0.2431 | 0.2358 |
| tree | sink4 | 0.6760 | 0.6760 | 0.5040 | 0.4802 |
| tree | sink5 | 0.3861 | 0.3861 | 0.2127 | 0.2183 |
| tree | sink6 | 0.6923 | 0.6923 | 0.5206 | 0.4955 |
| tree | sink7 | 0.8363 | 0.8363 | 0.6370 | 0.6180 |
| tree | sink8 | 0.0188 | 0.0188 | 0.0142 | 0.0130 |
| tree | sink9 | 0.5164 | 0.5164 | 0.3928 | 0.3759 |
| tree | sink10 | 0.3929 | 0.3929 | 0.2547 | 0.2504 |

| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |
|---|---|---|---|---|
| super nodes | 12 super nodes | 28 | 3.329e-03 | 0.006 |
| PRIMA | 11 states and the ports | 275 | 1.655e-05 | 0.008 |
