* coupled_lines_2ghz: two coupled lossy lines of 20 segments each, a port at each end of each line
* a segment: 0.5 ohm and 0.5 nH, k = 0.3 to the facing segment, 0.2 pF to ground and 0.04 pF to the other line
* f_max = 2.000000e+09 Hz
* f_max reason: one of three bands, 1, 2 and 4 GHz, over which the promotion loop and the terminated responses are tested
* stimulus edge = 1.750000e-10 s
* stimulus edge reason: 0.35 over f_max, so that the edge's spectrum stays within the band
* bench source = IN1 50
* bench load = OUT1 0 50
* bench load = IN2 0 50
* bench load = OUT2 0 50
* bench observe = IN1 0
* bench observe = OUT1 0
* bench observe = IN2 0
* bench observe = OUT2 0
* written by tests/cases/coupled_lines.py, not edited by hand

.subckt coupled_lines_2ghz IN1 OUT1 IN2 OUT2
* line 1
R1_1 IN1 m1_1 5.000000e-01
L1_1 m1_1 n1_1 5.000000e-10
R1_2 n1_1 m1_2 5.000000e-01
L1_2 m1_2 n1_2 5.000000e-10
R1_3 n1_2 m1_3 5.000000e-01
L1_3 m1_3 n1_3 5.000000e-10
R1_4 n1_3 m1_4 5.000000e-01
L1_4 m1_4 n1_4 5.000000e-10
R1_5 n1_4 m1_5 5.000000e-01
L1_5 m1_5 n1_5 5.000000e-10
R1_6 n1_5 m1_6 5.000000e-01
L1_6 m1_6 n1_6 5.000000e-10
R1_7 n1_6 m1_7 5.000000e-01
L1_7 m1_7 n1_7 5.000000e-10
R1_8 n1_7 m1_8 5.000000e-01
L1_8 m1_8 n1_8 5.000000e-10
R1_9 n1_8 m1_9 5.000000e-01
L1_9 m1_9 n1_9 5.000000e-10
R1_10 n1_9 m1_10 5.000000e-01
L1_10 m1_10 n1_10 5.000000e-10
R1_11 n1_10 m1_11 5.000000e-01
L1_11 m1_11 n1_11 5.000000e-10
R1_12 n1_11 m1_12 5.000000e-01
L1_12 m1_12 n1_12 5.000000e-10
R1_13 n1_12 m1_13 5.000000e-01
L1_13 m1_13 n1_13 5.000000e-10
R1_14 n1_13 m1_14 5.000000e-01
L1_14 m1_14 n1_14 5.000000e-10
R1_15 n1_14 m1_15 5.000000e-01
L1_15 m1_15 n1_15 5.000000e-10
R1_16 n1_15 m1_16 5.000000e-01
L1_16 m1_16 n1_16 5.000000e-10
R1_17 n1_16 m1_17 5.000000e-01
L1_17 m1_17 n1_17 5.000000e-10
R1_18 n1_17 m1_18 5.000000e-01
L1_18 m1_18 n1_18 5.000000e-10
R1_19 n1_18 m1_19 5.000000e-01
L1_19 m1_19 n1_19 5.000000e-10
R1_20 n1_19 m1_20 5.000000e-01
L1_20 m1_20 OUT1 5.000000e-10
* line 2
R2_1 IN2 m2_1 5.000000e-01
L2_1 m2_1 n2_1 5.000000e-10
R2_2 n2_1 m2_2 5.000000e-01
L2_2 m2_2 n2_2 5.000000e-10
R2_3 n2_2 m2_3 5.000000e-01
L2_3 m2_3 n2_3 5.000000e-10
R2_4 n2_3 m2_4 5.000000e-01
L2_4 m2_4 n2_4 5.000000e-10
R2_5 n2_4 m2_5 5.000000e-01
L2_5 m2_5 n2_5 5.000000e-10
R2_6 n2_5 m2_6 5.000000e-01
L2_6 m2_6 n2_6 5.000000e-10
R2_7 n2_6 m2_7 5.000000e-01
L2_7 m2_7 n2_7 5.000000e-10
R2_8 n2_7 m2_8 5.000000e-01
L2_8 m2_8 n2_8 5.000000e-10
R2_9 n2_8 m2_9 5.000000e-01
L2_9 m2_9 n2_9 5.000000e-10
R2_10 n2_9 m2_10 5.000000e-01
L2_10 m2_10 n2_10 5.000000e-10
R2_11 n2_10 m2_11 5.000000e-01
L2_11 m2_11 n2_11 5.000000e-10
R2_12 n2_11 m2_12 5.000000e-01
L2_12 m2_12 n2_12 5.000000e-10
R2_13 n2_12 m2_13 5.000000e-01
L2_13 m2_13 n2_13 5.000000e-10
R2_14 n2_13 m2_14 5.000000e-01
L2_14 m2_14 n2_14 5.000000e-10
R2_15 n2_14 m2_15 5.000000e-01
L2_15 m2_15 n2_15 5.000000e-10
R2_16 n2_15 m2_16 5.000000e-01
L2_16 m2_16 n2_16 5.000000e-10
R2_17 n2_16 m2_17 5.000000e-01
L2_17 m2_17 n2_17 5.000000e-10
R2_18 n2_17 m2_18 5.000000e-01
L2_18 m2_18 n2_18 5.000000e-10
R2_19 n2_18 m2_19 5.000000e-01
L2_19 m2_19 n2_19 5.000000e-10
R2_20 n2_19 m2_20 5.000000e-01
L2_20 m2_20 OUT2 5.000000e-10
* capacitance to ground
CG1_0 IN1 0 1.000000e-13
CG1_1 n1_1 0 2.000000e-13
CG1_2 n1_2 0 2.000000e-13
CG1_3 n1_3 0 2.000000e-13
CG1_4 n1_4 0 2.000000e-13
CG1_5 n1_5 0 2.000000e-13
CG1_6 n1_6 0 2.000000e-13
CG1_7 n1_7 0 2.000000e-13
CG1_8 n1_8 0 2.000000e-13
CG1_9 n1_9 0 2.000000e-13
CG1_10 n1_10 0 2.000000e-13
CG1_11 n1_11 0 2.000000e-13
CG1_12 n1_12 0 2.000000e-13
CG1_13 n1_13 0 2.000000e-13
CG1_14 n1_14 0 2.000000e-13
CG1_15 n1_15 0 2.000000e-13
CG1_16 n1_16 0 2.000000e-13
CG1_17 n1_17 0 2.000000e-13
CG1_18 n1_18 0 2.000000e-13
CG1_19 n1_19 0 2.000000e-13
CG1_20 OUT1 0 1.000000e-13
CG2_0 IN2 0 1.000000e-13
CG2_1 n2_1 0 2.000000e-13
CG2_2 n2_2 0 2.000000e-13
CG2_3 n2_3 0 2.000000e-13
CG2_4 n2_4 0 2.000000e-13
CG2_5 n2_5 0 2.000000e-13
CG2_6 n2_6 0 2.000000e-13
CG2_7 n2_7 0 2.000000e-13
CG2_8 n2_8 0 2.000000e-13
CG2_9 n2_9 0 2.000000e-13
CG2_10 n2_10 0 2.000000e-13
CG2_11 n2_11 0 2.000000e-13
CG2_12 n2_12 0 2.000000e-13
CG2_13 n2_13 0 2.000000e-13
CG2_14 n2_14 0 2.000000e-13
CG2_15 n2_15 0 2.000000e-13
CG2_16 n2_16 0 2.000000e-13
CG2_17 n2_17 0 2.000000e-13
CG2_18 n2_18 0 2.000000e-13
CG2_19 n2_19 0 2.000000e-13
CG2_20 OUT2 0 1.000000e-13
* capacitance between the lines
CC_0 IN1 IN2 2.000000e-14
CC_1 n1_1 n2_1 4.000000e-14
CC_2 n1_2 n2_2 4.000000e-14
CC_3 n1_3 n2_3 4.000000e-14
CC_4 n1_4 n2_4 4.000000e-14
CC_5 n1_5 n2_5 4.000000e-14
CC_6 n1_6 n2_6 4.000000e-14
CC_7 n1_7 n2_7 4.000000e-14
CC_8 n1_8 n2_8 4.000000e-14
CC_9 n1_9 n2_9 4.000000e-14
CC_10 n1_10 n2_10 4.000000e-14
CC_11 n1_11 n2_11 4.000000e-14
CC_12 n1_12 n2_12 4.000000e-14
CC_13 n1_13 n2_13 4.000000e-14
CC_14 n1_14 n2_14 4.000000e-14
CC_15 n1_15 n2_15 4.000000e-14
CC_16 n1_16 n2_16 4.000000e-14
CC_17 n1_17 n2_17 4.000000e-14
CC_18 n1_18 n2_18 4.000000e-14
CC_19 n1_19 n2_19 4.000000e-14
CC_20 OUT1 OUT2 2.000000e-14
* coupling of facing segments
K_1 L1_1 L2_1 0.3
K_2 L1_2 L2_2 0.3
K_3 L1_3 L2_3 0.3
K_4 L1_4 L2_4 0.3
K_5 L1_5 L2_5 0.3
K_6 L1_6 L2_6 0.3
K_7 L1_7 L2_7 0.3
K_8 L1_8 L2_8 0.3
K_9 L1_9 L2_9 0.3
K_10 L1_10 L2_10 0.3
K_11 L1_11 L2_11 0.3
K_12 L1_12 L2_12 0.3
K_13 L1_13 L2_13 0.3
K_14 L1_14 L2_14 0.3
K_15 L1_15 L2_15 0.3
K_16 L1_16 L2_16 0.3
K_17 L1_17 L2_17 0.3
K_18 L1_18 L2_18 0.3
K_19 L1_19 L2_19 0.3
K_20 L1_20 L2_20 0.3
.ends
