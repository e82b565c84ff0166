* stripline_fine: two parallel printed striplines over a ground plane, 16 segments a strip
* after On Passivity of the Super Node Algorithm for EM Modeling of Interconnect Systems, sections IV and VII.A
* strips 1 mm wide and 15 mm long, 35 um copper, 0.5 mm apart, on 0.8 mm FR-4 of relative permittivity 4.4
* f_max = 1e9 Hz
* f_max reason: f_max is set low enough that the promotion loop eliminates most of the mesh's nodes; the stimulus's 1 ps edges put much of the output's spectrum above it.
* first resonance with the ports shorted: 3.60 GHz (half wave, per-length partial L and C)
* stimulus in the paper: 50 ohm source, 1 ns pulse with 1 ps edges
* bench source = IN1 50
* bench load = OUT1 0 50
* bench load = IN2 OUT2 50
* bench observe = IN2 OUT2
* written by tests/cases/striplines.py, not edited by hand

.subckt stripline_fine IN1 OUT1 IN2 OUT2 OUT3
* strip 1 segments
R1_1 IN1 s1_1_m 4.607143e-04
L1_1 s1_1_m s1_1 2.482852e-10
R1_2 s1_1 s1_2_m 4.607143e-04
L1_2 s1_2_m s1_2 2.482852e-10
R1_3 s1_2 s1_3_m 4.607143e-04
L1_3 s1_3_m s1_3 2.482852e-10
R1_4 s1_3 s1_4_m 4.607143e-04
L1_4 s1_4_m s1_4 2.482852e-10
R1_5 s1_4 s1_5_m 4.607143e-04
L1_5 s1_5_m s1_5 2.482852e-10
R1_6 s1_5 s1_6_m 4.607143e-04
L1_6 s1_6_m s1_6 2.482852e-10
R1_7 s1_6 s1_7_m 4.607143e-04
L1_7 s1_7_m s1_7 2.482852e-10
R1_8 s1_7 s1_8_m 4.607143e-04
L1_8 s1_8_m s1_8 2.482852e-10
R1_9 s1_8 s1_9_m 4.607143e-04
L1_9 s1_9_m s1_9 2.482852e-10
R1_10 s1_9 s1_10_m 4.607143e-04
L1_10 s1_10_m s1_10 2.482852e-10
R1_11 s1_10 s1_11_m 4.607143e-04
L1_11 s1_11_m s1_11 2.482852e-10
R1_12 s1_11 s1_12_m 4.607143e-04
L1_12 s1_12_m s1_12 2.482852e-10
R1_13 s1_12 s1_13_m 4.607143e-04
L1_13 s1_13_m s1_13 2.482852e-10
R1_14 s1_13 s1_14_m 4.607143e-04
L1_14 s1_14_m s1_14 2.482852e-10
R1_15 s1_14 s1_15_m 4.607143e-04
L1_15 s1_15_m s1_15 2.482852e-10
R1_16 s1_15 s1_16_m 4.607143e-04
L1_16 s1_16_m OUT1 2.482852e-10
* strip 2 segments
R2_1 IN2 s2_1_m 4.607143e-04
L2_1 s2_1_m s2_1 2.482852e-10
R2_2 s2_1 s2_2_m 4.607143e-04
L2_2 s2_2_m s2_2 2.482852e-10
R2_3 s2_2 s2_3_m 4.607143e-04
L2_3 s2_3_m s2_3 2.482852e-10
R2_4 s2_3 s2_4_m 4.607143e-04
L2_4 s2_4_m s2_4 2.482852e-10
R2_5 s2_4 s2_5_m 4.607143e-04
L2_5 s2_5_m s2_5 2.482852e-10
R2_6 s2_5 s2_6_m 4.607143e-04
L2_6 s2_6_m s2_6 2.482852e-10
R2_7 s2_6 s2_7_m 4.607143e-04
L2_7 s2_7_m s2_7 2.482852e-10
R2_8 s2_7 s2_8_m 4.607143e-04
L2_8 s2_8_m OUT3 2.482852e-10
R2_9 OUT3 s2_9_m 4.607143e-04
L2_9 s2_9_m s2_9 2.482852e-10
R2_10 s2_9 s2_10_m 4.607143e-04
L2_10 s2_10_m s2_10 2.482852e-10
R2_11 s2_10 s2_11_m 4.607143e-04
L2_11 s2_11_m s2_11 2.482852e-10
R2_12 s2_11 s2_12_m 4.607143e-04
L2_12 s2_12_m s2_12 2.482852e-10
R2_13 s2_12 s2_13_m 4.607143e-04
L2_13 s2_13_m s2_13 2.482852e-10
R2_14 s2_13 s2_14_m 4.607143e-04
L2_14 s2_14_m s2_14 2.482852e-10
R2_15 s2_14 s2_15_m 4.607143e-04
L2_15 s2_15_m s2_15 2.482852e-10
R2_16 s2_15 s2_16_m 4.607143e-04
L2_16 s2_16_m OUT2 2.482852e-10
* capacitance to the plane
CG1_0 IN1 0 4.417369e-14
CG1_1 s1_1 0 8.834738e-14
CG1_2 s1_2 0 8.834738e-14
CG1_3 s1_3 0 8.834738e-14
CG1_4 s1_4 0 8.834738e-14
CG1_5 s1_5 0 8.834738e-14
CG1_6 s1_6 0 8.834738e-14
CG1_7 s1_7 0 8.834738e-14
CG1_8 s1_8 0 8.834738e-14
CG1_9 s1_9 0 8.834738e-14
CG1_10 s1_10 0 8.834738e-14
CG1_11 s1_11 0 8.834738e-14
CG1_12 s1_12 0 8.834738e-14
CG1_13 s1_13 0 8.834738e-14
CG1_14 s1_14 0 8.834738e-14
CG1_15 s1_15 0 8.834738e-14
CG1_16 OUT1 0 4.417369e-14
CG2_0 IN2 0 4.417369e-14
CG2_1 s2_1 0 8.834738e-14
CG2_2 s2_2 0 8.834738e-14
CG2_3 s2_3 0 8.834738e-14
CG2_4 s2_4 0 8.834738e-14
CG2_5 s2_5 0 8.834738e-14
CG2_6 s2_6 0 8.834738e-14
CG2_7 s2_7 0 8.834738e-14
CG2_8 OUT3 0 8.834738e-14
CG2_9 s2_9 0 8.834738e-14
CG2_10 s2_10 0 8.834738e-14
CG2_11 s2_11 0 8.834738e-14
CG2_12 s2_12 0 8.834738e-14
CG2_13 s2_13 0 8.834738e-14
CG2_14 s2_14 0 8.834738e-14
CG2_15 s2_15 0 8.834738e-14
CG2_16 OUT2 0 4.417369e-14
* coupling capacitance
CC_0 IN1 IN2 7.476797e-15
CC_1 s1_1 s2_1 1.495359e-14
CC_2 s1_2 s2_2 1.495359e-14
CC_3 s1_3 s2_3 1.495359e-14
CC_4 s1_4 s2_4 1.495359e-14
CC_5 s1_5 s2_5 1.495359e-14
CC_6 s1_6 s2_6 1.495359e-14
CC_7 s1_7 s2_7 1.495359e-14
CC_8 s1_8 OUT3 1.495359e-14
CC_9 s1_9 s2_9 1.495359e-14
CC_10 s1_10 s2_10 1.495359e-14
CC_11 s1_11 s2_11 1.495359e-14
CC_12 s1_12 s2_12 1.495359e-14
CC_13 s1_13 s2_13 1.495359e-14
CC_14 s1_14 s2_14 1.495359e-14
CC_15 s1_15 s2_15 1.495359e-14
CC_16 OUT1 OUT2 7.476797e-15
* mutual inductance
KL1_1_L1_2 L1_1 L1_2 4.388231e-01
KL1_1_L1_3 L1_1 L1_3 1.956911e-01
KL1_1_L1_4 L1_1 L1_4 1.278283e-01
KL1_1_L1_5 L1_1 L1_5 9.521525e-02
KL1_1_L1_6 L1_1 L1_6 7.593406e-02
KL1_1_L1_7 L1_1 L1_7 6.317162e-02
KL1_1_L1_8 L1_1 L1_8 5.409222e-02
KL1_1_L1_9 L1_1 L1_9 4.729963e-02
KL1_1_L1_10 L1_1 L1_10 4.202523e-02
KL1_1_L1_11 L1_1 L1_11 3.781057e-02
KL1_1_L1_12 L1_1 L1_12 3.436509e-02
KL1_1_L1_13 L1_1 L1_13 3.149565e-02
KL1_1_L1_14 L1_1 L1_14 2.906883e-02
KL1_1_L1_15 L1_1 L1_15 2.698948e-02
KL1_1_L1_16 L1_1 L1_16 2.518792e-02
KL1_1_L2_1 L1_1 L2_1 2.290819e-01
KL1_1_L2_2 L1_1 L2_2 1.990810e-01
KL1_1_L2_3 L1_1 L2_3 1.489055e-01
KL1_1_L2_4 L1_1 L2_4 1.121302e-01
KL1_1_L2_5 L1_1 L2_5 8.827672e-02
KL1_1_L2_6 L1_1 L2_6 7.230315e-02
KL1_1_L2_7 L1_1 L2_7 6.104530e-02
KL1_1_L2_8 L1_1 L2_8 5.274358e-02
KL1_1_L2_9 L1_1 L2_9 4.639194e-02
KL1_1_L2_10 L1_1 L2_10 4.138570e-02
KL1_1_L2_11 L1_1 L2_11 3.734329e-02
KL1_1_L2_12 L1_1 L2_12 3.401342e-02
KL1_1_L2_13 L1_1 L2_13 3.122443e-02
KL1_1_L2_14 L1_1 L2_14 2.885530e-02
KL1_1_L2_15 L1_1 L2_15 2.681838e-02
KL1_1_L2_16 L1_1 L2_16 2.504872e-02
KL1_2_L1_3 L1_2 L1_3 4.388231e-01
KL1_2_L1_4 L1_2 L1_4 1.956911e-01
KL1_2_L1_5 L1_2 L1_5 1.278283e-01
KL1_2_L1_6 L1_2 L1_6 9.521525e-02
KL1_2_L1_7 L1_2 L1_7 7.593406e-02
KL1_2_L1_8 L1_2 L1_8 6.317162e-02
KL1_2_L1_9 L1_2 L1_9 5.409222e-02
KL1_2_L1_10 L1_2 L1_10 4.729963e-02
KL1_2_L1_11 L1_2 L1_11 4.202523e-02
KL1_2_L1_12 L1_2 L1_12 3.781057e-02
KL1_2_L1_13 L1_2 L1_13 3.436509e-02
KL1_2_L1_14 L1_2 L1_14 3.149565e-02
KL1_2_L1_15 L1_2 L1_15 2.906883e-02
KL1_2_L1_16 L1_2 L1_16 2.698948e-02
KL1_2_L2_1 L1_2 L2_1 1.990810e-01
KL1_2_L2_2 L1_2 L2_2 2.290819e-01
KL1_2_L2_3 L1_2 L2_3 1.990810e-01
KL1_2_L2_4 L1_2 L2_4 1.489055e-01
KL1_2_L2_5 L1_2 L2_5 1.121302e-01
KL1_2_L2_6 L1_2 L2_6 8.827672e-02
KL1_2_L2_7 L1_2 L2_7 7.230315e-02
KL1_2_L2_8 L1_2 L2_8 6.104530e-02
KL1_2_L2_9 L1_2 L2_9 5.274358e-02
KL1_2_L2_10 L1_2 L2_10 4.639194e-02
KL1_2_L2_11 L1_2 L2_11 4.138570e-02
KL1_2_L2_12 L1_2 L2_12 3.734329e-02
KL1_2_L2_13 L1_2 L2_13 3.401342e-02
KL1_2_L2_14 L1_2 L2_14 3.122443e-02
KL1_2_L2_15 L1_2 L2_15 2.885530e-02
KL1_2_L2_16 L1_2 L2_16 2.681838e-02
KL1_3_L1_4 L1_3 L1_4 4.388231e-01
KL1_3_L1_5 L1_3 L1_5 1.956911e-01
KL1_3_L1_6 L1_3 L1_6 1.278283e-01
KL1_3_L1_7 L1_3 L1_7 9.521525e-02
KL1_3_L1_8 L1_3 L1_8 7.593406e-02
KL1_3_L1_9 L1_3 L1_9 6.317162e-02
KL1_3_L1_10 L1_3 L1_10 5.409222e-02
KL1_3_L1_11 L1_3 L1_11 4.729963e-02
KL1_3_L1_12 L1_3 L1_12 4.202523e-02
KL1_3_L1_13 L1_3 L1_13 3.781057e-02
KL1_3_L1_14 L1_3 L1_14 3.436509e-02
KL1_3_L1_15 L1_3 L1_15 3.149565e-02
KL1_3_L1_16 L1_3 L1_16 2.906883e-02
KL1_3_L2_1 L1_3 L2_1 1.489055e-01
KL1_3_L2_2 L1_3 L2_2 1.990810e-01
KL1_3_L2_3 L1_3 L2_3 2.290819e-01
KL1_3_L2_4 L1_3 L2_4 1.990810e-01
KL1_3_L2_5 L1_3 L2_5 1.489055e-01
KL1_3_L2_6 L1_3 L2_6 1.121302e-01
KL1_3_L2_7 L1_3 L2_7 8.827672e-02
KL1_3_L2_8 L1_3 L2_8 7.230315e-02
KL1_3_L2_9 L1_3 L2_9 6.104530e-02
KL1_3_L2_10 L1_3 L2_10 5.274358e-02
KL1_3_L2_11 L1_3 L2_11 4.639194e-02
KL1_3_L2_12 L1_3 L2_12 4.138570e-02
KL1_3_L2_13 L1_3 L2_13 3.734329e-02
KL1_3_L2_14 L1_3 L2_14 3.401342e-02
KL1_3_L2_15 L1_3 L2_15 3.122443e-02
KL1_3_L2_16 L1_3 L2_16 2.885530e-02
KL1_4_L1_5 L1_4 L1_5 4.388231e-01
KL1_4_L1_6 L1_4 L1_6 1.956911e-01
KL1_4_L1_7 L1_4 L1_7 1.278283e-01
KL1_4_L1_8 L1_4 L1_8 9.521525e-02
KL1_4_L1_9 L1_4 L1_9 7.593406e-02
KL1_4_L1_10 L1_4 L1_10 6.317162e-02
KL1_4_L1_11 L1_4 L1_11 5.409222e-02
KL1_4_L1_12 L1_4 L1_12 4.729963e-02
KL1_4_L1_13 L1_4 L1_13 4.202523e-02
KL1_4_L1_14 L1_4 L1_14 3.781057e-02
KL1_4_L1_15 L1_4 L1_15 3.436509e-02
KL1_4_L1_16 L1_4 L1_16 3.149565e-02
KL1_4_L2_1 L1_4 L2_1 1.121302e-01
KL1_4_L2_2 L1_4 L2_2 1.489055e-01
KL1_4_L2_3 L1_4 L2_3 1.990810e-01
KL1_4_L2_4 L1_4 L2_4 2.290819e-01
KL1_4_L2_5 L1_4 L2_5 1.990810e-01
KL1_4_L2_6 L1_4 L2_6 1.489055e-01
KL1_4_L2_7 L1_4 L2_7 1.121302e-01
KL1_4_L2_8 L1_4 L2_8 8.827672e-02
KL1_4_L2_9 L1_4 L2_9 7.230315e-02
KL1_4_L2_10 L1_4 L2_10 6.104530e-02
KL1_4_L2_11 L1_4 L2_11 5.274358e-02
KL1_4_L2_12 L1_4 L2_12 4.639194e-02
KL1_4_L2_13 L1_4 L2_13 4.138570e-02
KL1_4_L2_14 L1_4 L2_14 3.734329e-02
KL1_4_L2_15 L1_4 L2_15 3.401342e-02
KL1_4_L2_16 L1_4 L2_16 3.122443e-02
KL1_5_L1_6 L1_5 L1_6 4.388231e-01
KL1_5_L1_7 L1_5 L1_7 1.956911e-01
KL1_5_L1_8 L1_5 L1_8 1.278283e-01
KL1_5_L1_9 L1_5 L1_9 9.521525e-02
KL1_5_L1_10 L1_5 L1_10 7.593406e-02
KL1_5_L1_11 L1_5 L1_11 6.317162e-02
KL1_5_L1_12 L1_5 L1_12 5.409222e-02
KL1_5_L1_13 L1_5 L1_13 4.729963e-02
KL1_5_L1_14 L1_5 L1_14 4.202523e-02
KL1_5_L1_15 L1_5 L1_15 3.781057e-02
KL1_5_L1_16 L1_5 L1_16 3.436509e-02
KL1_5_L2_1 L1_5 L2_1 8.827672e-02
KL1_5_L2_2 L1_5 L2_2 1.121302e-01
KL1_5_L2_3 L1_5 L2_3 1.489055e-01
KL1_5_L2_4 L1_5 L2_4 1.990810e-01
KL1_5_L2_5 L1_5 L2_5 2.290819e-01
KL1_5_L2_6 L1_5 L2_6 1.990810e-01
KL1_5_L2_7 L1_5 L2_7 1.489055e-01
KL1_5_L2_8 L1_5 L2_8 1.121302e-01
KL1_5_L2_9 L1_5 L2_9 8.827672e-02
KL1_5_L2_10 L1_5 L2_10 7.230315e-02
KL1_5_L2_11 L1_5 L2_11 6.104530e-02
KL1_5_L2_12 L1_5 L2_12 5.274358e-02
KL1_5_L2_13 L1_5 L2_13 4.639194e-02
KL1_5_L2_14 L1_5 L2_14 4.138570e-02
KL1_5_L2_15 L1_5 L2_15 3.734329e-02
KL1_5_L2_16 L1_5 L2_16 3.401342e-02
KL1_6_L1_7 L1_6 L1_7 4.388231e-01
KL1_6_L1_8 L1_6 L1_8 1.956911e-01
KL1_6_L1_9 L1_6 L1_9 1.278283e-01
KL1_6_L1_10 L1_6 L1_10 9.521525e-02
KL1_6_L1_11 L1_6 L1_11 7.593406e-02
KL1_6_L1_12 L1_6 L1_12 6.317162e-02
KL1_6_L1_13 L1_6 L1_13 5.409222e-02
KL1_6_L1_14 L1_6 L1_14 4.729963e-02
KL1_6_L1_15 L1_6 L1_15 4.202523e-02
KL1_6_L1_16 L1_6 L1_16 3.781057e-02
KL1_6_L2_1 L1_6 L2_1 7.230315e-02
KL1_6_L2_2 L1_6 L2_2 8.827672e-02
KL1_6_L2_3 L1_6 L2_3 1.121302e-01
KL1_6_L2_4 L1_6 L2_4 1.489055e-01
KL1_6_L2_5 L1_6 L2_5 1.990810e-01
KL1_6_L2_6 L1_6 L2_6 2.290819e-01
KL1_6_L2_7 L1_6 L2_7 1.990810e-01
KL1_6_L2_8 L1_6 L2_8 1.489055e-01
KL1_6_L2_9 L1_6 L2_9 1.121302e-01
KL1_6_L2_10 L1_6 L2_10 8.827672e-02
KL1_6_L2_11 L1_6 L2_11 7.230315e-02
KL1_6_L2_12 L1_6 L2_12 6.104530e-02
KL1_6_L2_13 L1_6 L2_13 5.274358e-02
KL1_6_L2_14 L1_6 L2_14 4.639194e-02
KL1_6_L2_15 L1_6 L2_15 4.138570e-02
KL1_6_L2_16 L1_6 L2_16 3.734329e-02
KL1_7_L1_8 L1_7 L1_8 4.388231e-01
KL1_7_L1_9 L1_7 L1_9 1.956911e-01
KL1_7_L1_10 L1_7 L1_10 1.278283e-01
KL1_7_L1_11 L1_7 L1_11 9.521525e-02
KL1_7_L1_12 L1_7 L1_12 7.593406e-02
KL1_7_L1_13 L1_7 L1_13 6.317162e-02
KL1_7_L1_14 L1_7 L1_14 5.409222e-02
KL1_7_L1_15 L1_7 L1_15 4.729963e-02
KL1_7_L1_16 L1_7 L1_16 4.202523e-02
KL1_7_L2_1 L1_7 L2_1 6.104530e-02
KL1_7_L2_2 L1_7 L2_2 7.230315e-02
KL1_7_L2_3 L1_7 L2_3 8.827672e-02
KL1_7_L2_4 L1_7 L2_4 1.121302e-01
KL1_7_L2_5 L1_7 L2_5 1.489055e-01
KL1_7_L2_6 L1_7 L2_6 1.990810e-01
KL1_7_L2_7 L1_7 L2_7 2.290819e-01
KL1_7_L2_8 L1_7 L2_8 1.990810e-01
KL1_7_L2_9 L1_7 L2_9 1.489055e-01
KL1_7_L2_10 L1_7 L2_10 1.121302e-01
KL1_7_L2_11 L1_7 L2_11 8.827672e-02
KL1_7_L2_12 L1_7 L2_12 7.230315e-02
KL1_7_L2_13 L1_7 L2_13 6.104530e-02
KL1_7_L2_14 L1_7 L2_14 5.274358e-02
KL1_7_L2_15 L1_7 L2_15 4.639194e-02
KL1_7_L2_16 L1_7 L2_16 4.138570e-02
KL1_8_L1_9 L1_8 L1_9 4.388231e-01
KL1_8_L1_10 L1_8 L1_10 1.956911e-01
KL1_8_L1_11 L1_8 L1_11 1.278283e-01
KL1_8_L1_12 L1_8 L1_12 9.521525e-02
KL1_8_L1_13 L1_8 L1_13 7.593406e-02
KL1_8_L1_14 L1_8 L1_14 6.317162e-02
KL1_8_L1_15 L1_8 L1_15 5.409222e-02
KL1_8_L1_16 L1_8 L1_16 4.729963e-02
KL1_8_L2_1 L1_8 L2_1 5.274358e-02
KL1_8_L2_2 L1_8 L2_2 6.104530e-02
KL1_8_L2_3 L1_8 L2_3 7.230315e-02
KL1_8_L2_4 L1_8 L2_4 8.827672e-02
KL1_8_L2_5 L1_8 L2_5 1.121302e-01
KL1_8_L2_6 L1_8 L2_6 1.489055e-01
KL1_8_L2_7 L1_8 L2_7 1.990810e-01
KL1_8_L2_8 L1_8 L2_8 2.290819e-01
KL1_8_L2_9 L1_8 L2_9 1.990810e-01
KL1_8_L2_10 L1_8 L2_10 1.489055e-01
KL1_8_L2_11 L1_8 L2_11 1.121302e-01
KL1_8_L2_12 L1_8 L2_12 8.827672e-02
KL1_8_L2_13 L1_8 L2_13 7.230315e-02
KL1_8_L2_14 L1_8 L2_14 6.104530e-02
KL1_8_L2_15 L1_8 L2_15 5.274358e-02
KL1_8_L2_16 L1_8 L2_16 4.639194e-02
KL1_9_L1_10 L1_9 L1_10 4.388231e-01
KL1_9_L1_11 L1_9 L1_11 1.956911e-01
KL1_9_L1_12 L1_9 L1_12 1.278283e-01
KL1_9_L1_13 L1_9 L1_13 9.521525e-02
KL1_9_L1_14 L1_9 L1_14 7.593406e-02
KL1_9_L1_15 L1_9 L1_15 6.317162e-02
KL1_9_L1_16 L1_9 L1_16 5.409222e-02
KL1_9_L2_1 L1_9 L2_1 4.639194e-02
KL1_9_L2_2 L1_9 L2_2 5.274358e-02
KL1_9_L2_3 L1_9 L2_3 6.104530e-02
KL1_9_L2_4 L1_9 L2_4 7.230315e-02
KL1_9_L2_5 L1_9 L2_5 8.827672e-02
KL1_9_L2_6 L1_9 L2_6 1.121302e-01
KL1_9_L2_7 L1_9 L2_7 1.489055e-01
KL1_9_L2_8 L1_9 L2_8 1.990810e-01
KL1_9_L2_9 L1_9 L2_9 2.290819e-01
KL1_9_L2_10 L1_9 L2_10 1.990810e-01
KL1_9_L2_11 L1_9 L2_11 1.489055e-01
KL1_9_L2_12 L1_9 L2_12 1.121302e-01
KL1_9_L2_13 L1_9 L2_13 8.827672e-02
KL1_9_L2_14 L1_9 L2_14 7.230315e-02
KL1_9_L2_15 L1_9 L2_15 6.104530e-02
KL1_9_L2_16 L1_9 L2_16 5.274358e-02
KL1_10_L1_11 L1_10 L1_11 4.388231e-01
KL1_10_L1_12 L1_10 L1_12 1.956911e-01
KL1_10_L1_13 L1_10 L1_13 1.278283e-01
KL1_10_L1_14 L1_10 L1_14 9.521525e-02
KL1_10_L1_15 L1_10 L1_15 7.593406e-02
KL1_10_L1_16 L1_10 L1_16 6.317162e-02
KL1_10_L2_1 L1_10 L2_1 4.138570e-02
KL1_10_L2_2 L1_10 L2_2 4.639194e-02
KL1_10_L2_3 L1_10 L2_3 5.274358e-02
KL1_10_L2_4 L1_10 L2_4 6.104530e-02
KL1_10_L2_5 L1_10 L2_5 7.230315e-02
KL1_10_L2_6 L1_10 L2_6 8.827672e-02
KL1_10_L2_7 L1_10 L2_7 1.121302e-01
KL1_10_L2_8 L1_10 L2_8 1.489055e-01
KL1_10_L2_9 L1_10 L2_9 1.990810e-01
KL1_10_L2_10 L1_10 L2_10 2.290819e-01
KL1_10_L2_11 L1_10 L2_11 1.990810e-01
KL1_10_L2_12 L1_10 L2_12 1.489055e-01
KL1_10_L2_13 L1_10 L2_13 1.121302e-01
KL1_10_L2_14 L1_10 L2_14 8.827672e-02
KL1_10_L2_15 L1_10 L2_15 7.230315e-02
KL1_10_L2_16 L1_10 L2_16 6.104530e-02
KL1_11_L1_12 L1_11 L1_12 4.388231e-01
KL1_11_L1_13 L1_11 L1_13 1.956911e-01
KL1_11_L1_14 L1_11 L1_14 1.278283e-01
KL1_11_L1_15 L1_11 L1_15 9.521525e-02
KL1_11_L1_16 L1_11 L1_16 7.593406e-02
KL1_11_L2_1 L1_11 L2_1 3.734329e-02
KL1_11_L2_2 L1_11 L2_2 4.138570e-02
KL1_11_L2_3 L1_11 L2_3 4.639194e-02
KL1_11_L2_4 L1_11 L2_4 5.274358e-02
KL1_11_L2_5 L1_11 L2_5 6.104530e-02
KL1_11_L2_6 L1_11 L2_6 7.230315e-02
KL1_11_L2_7 L1_11 L2_7 8.827672e-02
KL1_11_L2_8 L1_11 L2_8 1.121302e-01
KL1_11_L2_9 L1_11 L2_9 1.489055e-01
KL1_11_L2_10 L1_11 L2_10 1.990810e-01
KL1_11_L2_11 L1_11 L2_11 2.290819e-01
KL1_11_L2_12 L1_11 L2_12 1.990810e-01
KL1_11_L2_13 L1_11 L2_13 1.489055e-01
KL1_11_L2_14 L1_11 L2_14 1.121302e-01
KL1_11_L2_15 L1_11 L2_15 8.827672e-02
KL1_11_L2_16 L1_11 L2_16 7.230315e-02
KL1_12_L1_13 L1_12 L1_13 4.388231e-01
KL1_12_L1_14 L1_12 L1_14 1.956911e-01
KL1_12_L1_15 L1_12 L1_15 1.278283e-01
KL1_12_L1_16 L1_12 L1_16 9.521525e-02
KL1_12_L2_1 L1_12 L2_1 3.401342e-02
KL1_12_L2_2 L1_12 L2_2 3.734329e-02
KL1_12_L2_3 L1_12 L2_3 4.138570e-02
KL1_12_L2_4 L1_12 L2_4 4.639194e-02
KL1_12_L2_5 L1_12 L2_5 5.274358e-02
KL1_12_L2_6 L1_12 L2_6 6.104530e-02
KL1_12_L2_7 L1_12 L2_7 7.230315e-02
KL1_12_L2_8 L1_12 L2_8 8.827672e-02
KL1_12_L2_9 L1_12 L2_9 1.121302e-01
KL1_12_L2_10 L1_12 L2_10 1.489055e-01
KL1_12_L2_11 L1_12 L2_11 1.990810e-01
KL1_12_L2_12 L1_12 L2_12 2.290819e-01
KL1_12_L2_13 L1_12 L2_13 1.990810e-01
KL1_12_L2_14 L1_12 L2_14 1.489055e-01
KL1_12_L2_15 L1_12 L2_15 1.121302e-01
KL1_12_L2_16 L1_12 L2_16 8.827672e-02
KL1_13_L1_14 L1_13 L1_14 4.388231e-01
KL1_13_L1_15 L1_13 L1_15 1.956911e-01
KL1_13_L1_16 L1_13 L1_16 1.278283e-01
KL1_13_L2_1 L1_13 L2_1 3.122443e-02
KL1_13_L2_2 L1_13 L2_2 3.401342e-02
KL1_13_L2_3 L1_13 L2_3 3.734329e-02
KL1_13_L2_4 L1_13 L2_4 4.138570e-02
KL1_13_L2_5 L1_13 L2_5 4.639194e-02
KL1_13_L2_6 L1_13 L2_6 5.274358e-02
KL1_13_L2_7 L1_13 L2_7 6.104530e-02
KL1_13_L2_8 L1_13 L2_8 7.230315e-02
KL1_13_L2_9 L1_13 L2_9 8.827672e-02
KL1_13_L2_10 L1_13 L2_10 1.121302e-01
KL1_13_L2_11 L1_13 L2_11 1.489055e-01
KL1_13_L2_12 L1_13 L2_12 1.990810e-01
KL1_13_L2_13 L1_13 L2_13 2.290819e-01
KL1_13_L2_14 L1_13 L2_14 1.990810e-01
KL1_13_L2_15 L1_13 L2_15 1.489055e-01
KL1_13_L2_16 L1_13 L2_16 1.121302e-01
KL1_14_L1_15 L1_14 L1_15 4.388231e-01
KL1_14_L1_16 L1_14 L1_16 1.956911e-01
KL1_14_L2_1 L1_14 L2_1 2.885530e-02
KL1_14_L2_2 L1_14 L2_2 3.122443e-02
KL1_14_L2_3 L1_14 L2_3 3.401342e-02
KL1_14_L2_4 L1_14 L2_4 3.734329e-02
KL1_14_L2_5 L1_14 L2_5 4.138570e-02
KL1_14_L2_6 L1_14 L2_6 4.639194e-02
KL1_14_L2_7 L1_14 L2_7 5.274358e-02
KL1_14_L2_8 L1_14 L2_8 6.104530e-02
KL1_14_L2_9 L1_14 L2_9 7.230315e-02
KL1_14_L2_10 L1_14 L2_10 8.827672e-02
KL1_14_L2_11 L1_14 L2_11 1.121302e-01
KL1_14_L2_12 L1_14 L2_12 1.489055e-01
KL1_14_L2_13 L1_14 L2_13 1.990810e-01
KL1_14_L2_14 L1_14 L2_14 2.290819e-01
KL1_14_L2_15 L1_14 L2_15 1.990810e-01
KL1_14_L2_16 L1_14 L2_16 1.489055e-01
KL1_15_L1_16 L1_15 L1_16 4.388231e-01
KL1_15_L2_1 L1_15 L2_1 2.681838e-02
KL1_15_L2_2 L1_15 L2_2 2.885530e-02
KL1_15_L2_3 L1_15 L2_3 3.122443e-02
KL1_15_L2_4 L1_15 L2_4 3.401342e-02
KL1_15_L2_5 L1_15 L2_5 3.734329e-02
KL1_15_L2_6 L1_15 L2_6 4.138570e-02
KL1_15_L2_7 L1_15 L2_7 4.639194e-02
KL1_15_L2_8 L1_15 L2_8 5.274358e-02
KL1_15_L2_9 L1_15 L2_9 6.104530e-02
KL1_15_L2_10 L1_15 L2_10 7.230315e-02
KL1_15_L2_11 L1_15 L2_11 8.827672e-02
KL1_15_L2_12 L1_15 L2_12 1.121302e-01
KL1_15_L2_13 L1_15 L2_13 1.489055e-01
KL1_15_L2_14 L1_15 L2_14 1.990810e-01
KL1_15_L2_15 L1_15 L2_15 2.290819e-01
KL1_15_L2_16 L1_15 L2_16 1.990810e-01
KL1_16_L2_1 L1_16 L2_1 2.504872e-02
KL1_16_L2_2 L1_16 L2_2 2.681838e-02
KL1_16_L2_3 L1_16 L2_3 2.885530e-02
KL1_16_L2_4 L1_16 L2_4 3.122443e-02
KL1_16_L2_5 L1_16 L2_5 3.401342e-02
KL1_16_L2_6 L1_16 L2_6 3.734329e-02
KL1_16_L2_7 L1_16 L2_7 4.138570e-02
KL1_16_L2_8 L1_16 L2_8 4.639194e-02
KL1_16_L2_9 L1_16 L2_9 5.274358e-02
KL1_16_L2_10 L1_16 L2_10 6.104530e-02
KL1_16_L2_11 L1_16 L2_11 7.230315e-02
KL1_16_L2_12 L1_16 L2_12 8.827672e-02
KL1_16_L2_13 L1_16 L2_13 1.121302e-01
KL1_16_L2_14 L1_16 L2_14 1.489055e-01
KL1_16_L2_15 L1_16 L2_15 1.990810e-01
KL1_16_L2_16 L1_16 L2_16 2.290819e-01
KL2_1_L2_2 L2_1 L2_2 4.388231e-01
KL2_1_L2_3 L2_1 L2_3 1.956911e-01
KL2_1_L2_4 L2_1 L2_4 1.278283e-01
KL2_1_L2_5 L2_1 L2_5 9.521525e-02
KL2_1_L2_6 L2_1 L2_6 7.593406e-02
KL2_1_L2_7 L2_1 L2_7 6.317162e-02
KL2_1_L2_8 L2_1 L2_8 5.409222e-02
KL2_1_L2_9 L2_1 L2_9 4.729963e-02
KL2_1_L2_10 L2_1 L2_10 4.202523e-02
KL2_1_L2_11 L2_1 L2_11 3.781057e-02
KL2_1_L2_12 L2_1 L2_12 3.436509e-02
KL2_1_L2_13 L2_1 L2_13 3.149565e-02
KL2_1_L2_14 L2_1 L2_14 2.906883e-02
KL2_1_L2_15 L2_1 L2_15 2.698948e-02
KL2_1_L2_16 L2_1 L2_16 2.518792e-02
KL2_2_L2_3 L2_2 L2_3 4.388231e-01
KL2_2_L2_4 L2_2 L2_4 1.956911e-01
KL2_2_L2_5 L2_2 L2_5 1.278283e-01
KL2_2_L2_6 L2_2 L2_6 9.521525e-02
KL2_2_L2_7 L2_2 L2_7 7.593406e-02
KL2_2_L2_8 L2_2 L2_8 6.317162e-02
KL2_2_L2_9 L2_2 L2_9 5.409222e-02
KL2_2_L2_10 L2_2 L2_10 4.729963e-02
KL2_2_L2_11 L2_2 L2_11 4.202523e-02
KL2_2_L2_12 L2_2 L2_12 3.781057e-02
KL2_2_L2_13 L2_2 L2_13 3.436509e-02
KL2_2_L2_14 L2_2 L2_14 3.149565e-02
KL2_2_L2_15 L2_2 L2_15 2.906883e-02
KL2_2_L2_16 L2_2 L2_16 2.698948e-02
KL2_3_L2_4 L2_3 L2_4 4.388231e-01
KL2_3_L2_5 L2_3 L2_5 1.956911e-01
KL2_3_L2_6 L2_3 L2_6 1.278283e-01
KL2_3_L2_7 L2_3 L2_7 9.521525e-02
KL2_3_L2_8 L2_3 L2_8 7.593406e-02
KL2_3_L2_9 L2_3 L2_9 6.317162e-02
KL2_3_L2_10 L2_3 L2_10 5.409222e-02
KL2_3_L2_11 L2_3 L2_11 4.729963e-02
KL2_3_L2_12 L2_3 L2_12 4.202523e-02
KL2_3_L2_13 L2_3 L2_13 3.781057e-02
KL2_3_L2_14 L2_3 L2_14 3.436509e-02
KL2_3_L2_15 L2_3 L2_15 3.149565e-02
KL2_3_L2_16 L2_3 L2_16 2.906883e-02
KL2_4_L2_5 L2_4 L2_5 4.388231e-01
KL2_4_L2_6 L2_4 L2_6 1.956911e-01
KL2_4_L2_7 L2_4 L2_7 1.278283e-01
KL2_4_L2_8 L2_4 L2_8 9.521525e-02
KL2_4_L2_9 L2_4 L2_9 7.593406e-02
KL2_4_L2_10 L2_4 L2_10 6.317162e-02
KL2_4_L2_11 L2_4 L2_11 5.409222e-02
KL2_4_L2_12 L2_4 L2_12 4.729963e-02
KL2_4_L2_13 L2_4 L2_13 4.202523e-02
KL2_4_L2_14 L2_4 L2_14 3.781057e-02
KL2_4_L2_15 L2_4 L2_15 3.436509e-02
KL2_4_L2_16 L2_4 L2_16 3.149565e-02
KL2_5_L2_6 L2_5 L2_6 4.388231e-01
KL2_5_L2_7 L2_5 L2_7 1.956911e-01
KL2_5_L2_8 L2_5 L2_8 1.278283e-01
KL2_5_L2_9 L2_5 L2_9 9.521525e-02
KL2_5_L2_10 L2_5 L2_10 7.593406e-02
KL2_5_L2_11 L2_5 L2_11 6.317162e-02
KL2_5_L2_12 L2_5 L2_12 5.409222e-02
KL2_5_L2_13 L2_5 L2_13 4.729963e-02
KL2_5_L2_14 L2_5 L2_14 4.202523e-02
KL2_5_L2_15 L2_5 L2_15 3.781057e-02
KL2_5_L2_16 L2_5 L2_16 3.436509e-02
KL2_6_L2_7 L2_6 L2_7 4.388231e-01
KL2_6_L2_8 L2_6 L2_8 1.956911e-01
KL2_6_L2_9 L2_6 L2_9 1.278283e-01
KL2_6_L2_10 L2_6 L2_10 9.521525e-02
KL2_6_L2_11 L2_6 L2_11 7.593406e-02
KL2_6_L2_12 L2_6 L2_12 6.317162e-02
KL2_6_L2_13 L2_6 L2_13 5.409222e-02
KL2_6_L2_14 L2_6 L2_14 4.729963e-02
KL2_6_L2_15 L2_6 L2_15 4.202523e-02
KL2_6_L2_16 L2_6 L2_16 3.781057e-02
KL2_7_L2_8 L2_7 L2_8 4.388231e-01
KL2_7_L2_9 L2_7 L2_9 1.956911e-01
KL2_7_L2_10 L2_7 L2_10 1.278283e-01
KL2_7_L2_11 L2_7 L2_11 9.521525e-02
KL2_7_L2_12 L2_7 L2_12 7.593406e-02
KL2_7_L2_13 L2_7 L2_13 6.317162e-02
KL2_7_L2_14 L2_7 L2_14 5.409222e-02
KL2_7_L2_15 L2_7 L2_15 4.729963e-02
KL2_7_L2_16 L2_7 L2_16 4.202523e-02
KL2_8_L2_9 L2_8 L2_9 4.388231e-01
KL2_8_L2_10 L2_8 L2_10 1.956911e-01
KL2_8_L2_11 L2_8 L2_11 1.278283e-01
KL2_8_L2_12 L2_8 L2_12 9.521525e-02
KL2_8_L2_13 L2_8 L2_13 7.593406e-02
KL2_8_L2_14 L2_8 L2_14 6.317162e-02
KL2_8_L2_15 L2_8 L2_15 5.409222e-02
KL2_8_L2_16 L2_8 L2_16 4.729963e-02
KL2_9_L2_10 L2_9 L2_10 4.388231e-01
KL2_9_L2_11 L2_9 L2_11 1.956911e-01
KL2_9_L2_12 L2_9 L2_12 1.278283e-01
KL2_9_L2_13 L2_9 L2_13 9.521525e-02
KL2_9_L2_14 L2_9 L2_14 7.593406e-02
KL2_9_L2_15 L2_9 L2_15 6.317162e-02
KL2_9_L2_16 L2_9 L2_16 5.409222e-02
KL2_10_L2_11 L2_10 L2_11 4.388231e-01
KL2_10_L2_12 L2_10 L2_12 1.956911e-01
KL2_10_L2_13 L2_10 L2_13 1.278283e-01
KL2_10_L2_14 L2_10 L2_14 9.521525e-02
KL2_10_L2_15 L2_10 L2_15 7.593406e-02
KL2_10_L2_16 L2_10 L2_16 6.317162e-02
KL2_11_L2_12 L2_11 L2_12 4.388231e-01
KL2_11_L2_13 L2_11 L2_13 1.956911e-01
KL2_11_L2_14 L2_11 L2_14 1.278283e-01
KL2_11_L2_15 L2_11 L2_15 9.521525e-02
KL2_11_L2_16 L2_11 L2_16 7.593406e-02
KL2_12_L2_13 L2_12 L2_13 4.388231e-01
KL2_12_L2_14 L2_12 L2_14 1.956911e-01
KL2_12_L2_15 L2_12 L2_15 1.278283e-01
KL2_12_L2_16 L2_12 L2_16 9.521525e-02
KL2_13_L2_14 L2_13 L2_14 4.388231e-01
KL2_13_L2_15 L2_13 L2_15 1.956911e-01
KL2_13_L2_16 L2_13 L2_16 1.278283e-01
KL2_14_L2_15 L2_14 L2_15 4.388231e-01
KL2_14_L2_16 L2_14 L2_16 1.956911e-01
KL2_15_L2_16 L2_15 L2_16 4.388231e-01
.ends
