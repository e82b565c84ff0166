* path_tt_n4: rc_mesh_10x10 as net n4 of the tt path: 10 x 10 met1 grid at 5 um pitch, driven at a corner, sinks at the other corners and the centre
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net n4 drive sink1 sink2 sink3 sink4
* pin drive u4/X O
* pin sink1 u5/A I
* pin sink2 u_load_n4_1/A I
* pin sink3 u_load_n4_2/A I
* pin sink4 u_load_n4_3/A I
* written by tests/cases/paths.py, not edited by hand

.subckt path_tt_n4 drive sink1 sink2 sink3 sink4
R1 drive g0_1 4.46429
R2 g0_1 g0_2 4.46429
R3 g0_2 g0_3 4.46429
R4 g0_3 g0_4 4.46429
R5 g0_4 g0_5 4.46429
R6 g0_5 g0_6 4.46429
R7 g0_6 g0_7 4.46429
R8 g0_7 g0_8 4.46429
R9 g0_8 sink1 4.46429
R10 g1_0 g1_1 4.46429
R11 g1_1 g1_2 4.46429
R12 g1_2 g1_3 4.46429
R13 g1_3 g1_4 4.46429
R14 g1_4 g1_5 4.46429
R15 g1_5 g1_6 4.46429
R16 g1_6 g1_7 4.46429
R17 g1_7 g1_8 4.46429
R18 g1_8 g1_9 4.46429
R19 g2_0 g2_1 4.46429
R20 g2_1 g2_2 4.46429
R21 g2_2 g2_3 4.46429
R22 g2_3 g2_4 4.46429
R23 g2_4 g2_5 4.46429
R24 g2_5 g2_6 4.46429
R25 g2_6 g2_7 4.46429
R26 g2_7 g2_8 4.46429
R27 g2_8 g2_9 4.46429
R28 g3_0 g3_1 4.46429
R29 g3_1 g3_2 4.46429
R30 g3_2 g3_3 4.46429
R31 g3_3 g3_4 4.46429
R32 g3_4 g3_5 4.46429
R33 g3_5 g3_6 4.46429
R34 g3_6 g3_7 4.46429
R35 g3_7 g3_8 4.46429
R36 g3_8 g3_9 4.46429
R37 g4_0 g4_1 4.46429
R38 g4_1 g4_2 4.46429
R39 g4_2 g4_3 4.46429
R40 g4_3 g4_4 4.46429
R41 g4_4 g4_5 4.46429
R42 g4_5 g4_6 4.46429
R43 g4_6 g4_7 4.46429
R44 g4_7 g4_8 4.46429
R45 g4_8 g4_9 4.46429
R46 g5_0 g5_1 4.46429
R47 g5_1 g5_2 4.46429
R48 g5_2 g5_3 4.46429
R49 g5_3 g5_4 4.46429
R50 g5_4 sink4 4.46429
R51 sink4 g5_6 4.46429
R52 g5_6 g5_7 4.46429
R53 g5_7 g5_8 4.46429
R54 g5_8 g5_9 4.46429
R55 g6_0 g6_1 4.46429
R56 g6_1 g6_2 4.46429
R57 g6_2 g6_3 4.46429
R58 g6_3 g6_4 4.46429
R59 g6_4 g6_5 4.46429
R60 g6_5 g6_6 4.46429
R61 g6_6 g6_7 4.46429
R62 g6_7 g6_8 4.46429
R63 g6_8 g6_9 4.46429
R64 g7_0 g7_1 4.46429
R65 g7_1 g7_2 4.46429
R66 g7_2 g7_3 4.46429
R67 g7_3 g7_4 4.46429
R68 g7_4 g7_5 4.46429
R69 g7_5 g7_6 4.46429
R70 g7_6 g7_7 4.46429
R71 g7_7 g7_8 4.46429
R72 g7_8 g7_9 4.46429
R73 g8_0 g8_1 4.46429
R74 g8_1 g8_2 4.46429
R75 g8_2 g8_3 4.46429
R76 g8_3 g8_4 4.46429
R77 g8_4 g8_5 4.46429
R78 g8_5 g8_6 4.46429
R79 g8_6 g8_7 4.46429
R80 g8_7 g8_8 4.46429
R81 g8_8 g8_9 4.46429
R82 sink2 g9_1 4.46429
R83 g9_1 g9_2 4.46429
R84 g9_2 g9_3 4.46429
R85 g9_3 g9_4 4.46429
R86 g9_4 g9_5 4.46429
R87 g9_5 g9_6 4.46429
R88 g9_6 g9_7 4.46429
R89 g9_7 g9_8 4.46429
R90 g9_8 sink3 4.46429
R91 drive g1_0 4.46429
R92 g0_1 g1_1 4.46429
R93 g0_2 g1_2 4.46429
R94 g0_3 g1_3 4.46429
R95 g0_4 g1_4 4.46429
R96 g0_5 g1_5 4.46429
R97 g0_6 g1_6 4.46429
R98 g0_7 g1_7 4.46429
R99 g0_8 g1_8 4.46429
R100 sink1 g1_9 4.46429
R101 g1_0 g2_0 4.46429
R102 g1_1 g2_1 4.46429
R103 g1_2 g2_2 4.46429
R104 g1_3 g2_3 4.46429
R105 g1_4 g2_4 4.46429
R106 g1_5 g2_5 4.46429
R107 g1_6 g2_6 4.46429
R108 g1_7 g2_7 4.46429
R109 g1_8 g2_8 4.46429
R110 g1_9 g2_9 4.46429
R111 g2_0 g3_0 4.46429
R112 g2_1 g3_1 4.46429
R113 g2_2 g3_2 4.46429
R114 g2_3 g3_3 4.46429
R115 g2_4 g3_4 4.46429
R116 g2_5 g3_5 4.46429
R117 g2_6 g3_6 4.46429
R118 g2_7 g3_7 4.46429
R119 g2_8 g3_8 4.46429
R120 g2_9 g3_9 4.46429
R121 g3_0 g4_0 4.46429
R122 g3_1 g4_1 4.46429
R123 g3_2 g4_2 4.46429
R124 g3_3 g4_3 4.46429
R125 g3_4 g4_4 4.46429
R126 g3_5 g4_5 4.46429
R127 g3_6 g4_6 4.46429
R128 g3_7 g4_7 4.46429
R129 g3_8 g4_8 4.46429
R130 g3_9 g4_9 4.46429
R131 g4_0 g5_0 4.46429
R132 g4_1 g5_1 4.46429
R133 g4_2 g5_2 4.46429
R134 g4_3 g5_3 4.46429
R135 g4_4 g5_4 4.46429
R136 g4_5 sink4 4.46429
R137 g4_6 g5_6 4.46429
R138 g4_7 g5_7 4.46429
R139 g4_8 g5_8 4.46429
R140 g4_9 g5_9 4.46429
R141 g5_0 g6_0 4.46429
R142 g5_1 g6_1 4.46429
R143 g5_2 g6_2 4.46429
R144 g5_3 g6_3 4.46429
R145 g5_4 g6_4 4.46429
R146 sink4 g6_5 4.46429
R147 g5_6 g6_6 4.46429
R148 g5_7 g6_7 4.46429
R149 g5_8 g6_8 4.46429
R150 g5_9 g6_9 4.46429
R151 g6_0 g7_0 4.46429
R152 g6_1 g7_1 4.46429
R153 g6_2 g7_2 4.46429
R154 g6_3 g7_3 4.46429
R155 g6_4 g7_4 4.46429
R156 g6_5 g7_5 4.46429
R157 g6_6 g7_6 4.46429
R158 g6_7 g7_7 4.46429
R159 g6_8 g7_8 4.46429
R160 g6_9 g7_9 4.46429
R161 g7_0 g8_0 4.46429
R162 g7_1 g8_1 4.46429
R163 g7_2 g8_2 4.46429
R164 g7_3 g8_3 4.46429
R165 g7_4 g8_4 4.46429
R166 g7_5 g8_5 4.46429
R167 g7_6 g8_6 4.46429
R168 g7_7 g8_7 4.46429
R169 g7_8 g8_8 4.46429
R170 g7_9 g8_9 4.46429
R171 g8_0 sink2 4.46429
R172 g8_1 g9_1 4.46429
R173 g8_2 g9_2 4.46429
R174 g8_3 g9_3 4.46429
R175 g8_4 g9_4 4.46429
R176 g8_5 g9_5 4.46429
R177 g8_6 g9_6 4.46429
R178 g8_7 g9_7 4.46429
R179 g8_8 g9_8 4.46429
R180 g8_9 sink3 4.46429
C1 drive 0 7.5e-16
C2 g0_1 0 1.125e-15
C3 g0_2 0 1.125e-15
C4 g0_3 0 1.125e-15
C5 g0_4 0 1.125e-15
C6 g0_5 0 1.125e-15
C7 g0_6 0 1.125e-15
C8 g0_7 0 1.125e-15
C9 g0_8 0 1.125e-15
C10 sink1 0 7.5e-16
C11 g1_0 0 1.125e-15
C12 g1_1 0 1.5e-15
C13 g1_2 0 1.5e-15
C14 g1_3 0 1.5e-15
C15 g1_4 0 1.5e-15
C16 g1_5 0 1.5e-15
C17 g1_6 0 1.5e-15
C18 g1_7 0 1.5e-15
C19 g1_8 0 1.5e-15
C20 g1_9 0 1.125e-15
C21 g2_0 0 1.125e-15
C22 g2_1 0 1.5e-15
C23 g2_2 0 1.5e-15
C24 g2_3 0 1.5e-15
C25 g2_4 0 1.5e-15
C26 g2_5 0 1.5e-15
C27 g2_6 0 1.5e-15
C28 g2_7 0 1.5e-15
C29 g2_8 0 1.5e-15
C30 g2_9 0 1.125e-15
C31 g3_0 0 1.125e-15
C32 g3_1 0 1.5e-15
C33 g3_2 0 1.5e-15
C34 g3_3 0 1.5e-15
C35 g3_4 0 1.5e-15
C36 g3_5 0 1.5e-15
C37 g3_6 0 1.5e-15
C38 g3_7 0 1.5e-15
C39 g3_8 0 1.5e-15
C40 g3_9 0 1.125e-15
C41 g4_0 0 1.125e-15
C42 g4_1 0 1.5e-15
C43 g4_2 0 1.5e-15
C44 g4_3 0 1.5e-15
C45 g4_4 0 1.5e-15
C46 g4_5 0 1.5e-15
C47 g4_6 0 1.5e-15
C48 g4_7 0 1.5e-15
C49 g4_8 0 1.5e-15
C50 g4_9 0 1.125e-15
C51 g5_0 0 1.125e-15
C52 g5_1 0 1.5e-15
C53 g5_2 0 1.5e-15
C54 g5_3 0 1.5e-15
C55 g5_4 0 1.5e-15
C56 sink4 0 1.5e-15
C57 g5_6 0 1.5e-15
C58 g5_7 0 1.5e-15
C59 g5_8 0 1.5e-15
C60 g5_9 0 1.125e-15
C61 g6_0 0 1.125e-15
C62 g6_1 0 1.5e-15
C63 g6_2 0 1.5e-15
C64 g6_3 0 1.5e-15
C65 g6_4 0 1.5e-15
C66 g6_5 0 1.5e-15
C67 g6_6 0 1.5e-15
C68 g6_7 0 1.5e-15
C69 g6_8 0 1.5e-15
C70 g6_9 0 1.125e-15
C71 g7_0 0 1.125e-15
C72 g7_1 0 1.5e-15
C73 g7_2 0 1.5e-15
C74 g7_3 0 1.5e-15
C75 g7_4 0 1.5e-15
C76 g7_5 0 1.5e-15
C77 g7_6 0 1.5e-15
C78 g7_7 0 1.5e-15
C79 g7_8 0 1.5e-15
C80 g7_9 0 1.125e-15
C81 g8_0 0 1.125e-15
C82 g8_1 0 1.5e-15
C83 g8_2 0 1.5e-15
C84 g8_3 0 1.5e-15
C85 g8_4 0 1.5e-15
C86 g8_5 0 1.5e-15
C87 g8_6 0 1.5e-15
C88 g8_7 0 1.5e-15
C89 g8_8 0 1.5e-15
C90 g8_9 0 1.125e-15
C91 sink2 0 7.5e-16
C92 g9_1 0 1.125e-15
C93 g9_2 0 1.125e-15
C94 g9_3 0 1.125e-15
C95 g9_4 0 1.125e-15
C96 g9_5 0 1.125e-15
C97 g9_6 0 1.125e-15
C98 g9_7 0 1.125e-15
C99 g9_8 0 1.125e-15
C100 sink3 0 7.5e-16
.ends
