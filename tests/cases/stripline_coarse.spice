* stripline_coarse: two parallel printed striplines over a ground plane, 4 segments a strip
* after On Passivity of the Super Node Algorithm for EM Modeling of Interconnect Systems, sections IV and VII.A
* strips 1 mm wide and 15 mm long, 35 um copper, 0.5 mm apart, on 0.8 mm FR-4 of relative permittivity 4.4
* f_max = 4e9 Hz
* f_max reason: f_max is set near the mesh's first resonance so that the reduced model follows the paper's 1 ps stimulus; at this band the paper's mesh is too coarse for any node to be eliminated, which the fine mesh is for.
* first resonance with the ports shorted: 3.60 GHz (half wave, per-length partial L and C)
* stimulus in the paper: 50 ohm source, 1 ns pulse with 1 ps edges
* bench source = IN1 50
* bench load = OUT1 0 50
* bench load = IN2 OUT2 50
* bench observe = IN2 OUT2
* written by tests/cases/striplines.py, not edited by hand

.subckt stripline_coarse IN1 OUT1 IN2 OUT2 OUT3
* strip 1 segments
R1_1 IN1 s1_1_m 1.842857e-03
L1_1 s1_1_m s1_1 1.904685e-09
R1_2 s1_1 s1_2_m 1.842857e-03
L1_2 s1_2_m s1_2 1.904685e-09
R1_3 s1_2 s1_3_m 1.842857e-03
L1_3 s1_3_m s1_3 1.904685e-09
R1_4 s1_3 s1_4_m 1.842857e-03
L1_4 s1_4_m OUT1 1.904685e-09
* strip 2 segments
R2_1 IN2 s2_1_m 1.842857e-03
L2_1 s2_1_m s2_1 1.904685e-09
R2_2 s2_1 s2_2_m 1.842857e-03
L2_2 s2_2_m OUT3 1.904685e-09
R2_3 OUT3 s2_3_m 1.842857e-03
L2_3 s2_3_m s2_3 1.904685e-09
R2_4 s2_3 s2_4_m 1.842857e-03
L2_4 s2_4_m OUT2 1.904685e-09
* capacitance to the plane
CG1_0 IN1 0 1.766948e-13
CG1_1 s1_1 0 3.533895e-13
CG1_2 s1_2 0 3.533895e-13
CG1_3 s1_3 0 3.533895e-13
CG1_4 OUT1 0 1.766948e-13
CG2_0 IN2 0 1.766948e-13
CG2_1 s2_1 0 3.533895e-13
CG2_2 OUT3 0 3.533895e-13
CG2_3 s2_3 0 3.533895e-13
CG2_4 OUT2 0 1.766948e-13
* coupling capacitance
CC_0 IN1 IN2 2.990719e-14
CC_1 s1_1 s2_1 5.981438e-14
CC_2 s1_2 OUT3 5.981438e-14
CC_3 s1_3 s2_3 5.981438e-14
CC_4 OUT1 OUT2 2.990719e-14
* mutual inductance
KL1_1_L1_2 L1_1 L1_2 2.610735e-01
KL1_1_L1_3 L1_1 L1_3 1.029563e-01
KL1_1_L1_4 L1_1 L1_4 6.688483e-02
KL1_1_L2_1 L1_1 L2_1 3.820309e-01
KL1_1_L2_2 L1_1 L2_2 2.057175e-01
KL1_1_L2_3 L1_1 L2_3 1.005101e-01
KL1_1_L2_4 L1_1 L2_4 6.625444e-02
KL1_2_L1_3 L1_2 L1_3 2.610735e-01
KL1_2_L1_4 L1_2 L1_4 1.029563e-01
KL1_2_L2_1 L1_2 L2_1 2.057175e-01
KL1_2_L2_2 L1_2 L2_2 3.820309e-01
KL1_2_L2_3 L1_2 L2_3 2.057175e-01
KL1_2_L2_4 L1_2 L2_4 1.005101e-01
KL1_3_L1_4 L1_3 L1_4 2.610735e-01
KL1_3_L2_1 L1_3 L2_1 1.005101e-01
KL1_3_L2_2 L1_3 L2_2 2.057175e-01
KL1_3_L2_3 L1_3 L2_3 3.820309e-01
KL1_3_L2_4 L1_3 L2_4 2.057175e-01
KL1_4_L2_1 L1_4 L2_1 6.625444e-02
KL1_4_L2_2 L1_4 L2_2 1.005101e-01
KL1_4_L2_3 L1_4 L2_3 2.057175e-01
KL1_4_L2_4 L1_4 L2_4 3.820309e-01
KL2_1_L2_2 L2_1 L2_2 2.610735e-01
KL2_1_L2_3 L2_1 L2_3 1.029563e-01
KL2_1_L2_4 L2_1 L2_4 6.688483e-02
KL2_2_L2_3 L2_2 L2_3 2.610735e-01
KL2_2_L2_4 L2_2 L2_4 1.029563e-01
KL2_3_L2_4 L2_3 L2_4 2.610735e-01
.ends
