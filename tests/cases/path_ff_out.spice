* path_ff_out: rc_ladder as net out of the ff path: three-section RC ladder from P to Q, 100, 200 and 300 ohm with 1, 2 and 3 fF
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net out P Q
* pin P u2/Z O
* pin Q out I
* written by tests/cases/paths.py, not edited by hand

.subckt path_ff_out P Q
R1 P n1 100
R2 n1 n2 200
R3 n2 Q 300
C1 n1 0 1e-15
C2 n2 0 2e-15
C3 Q 0 3e-15
.ends
