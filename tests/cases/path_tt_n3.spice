* path_tt_n3: rc_tree_unbalanced as net n3 of the tt path: random met1 tree of 20 branch points, seed 2, 10 sinks at its leaves
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net n3 drive sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10
* pin drive u3/X O
* pin sink1 u4/A0 I
* pin sink2 u_load_n3_1/A I
* pin sink3 u_load_n3_2/A I
* pin sink4 u_load_n3_3/A I
* pin sink5 u_load_n3_4/A I
* pin sink6 u_load_n3_5/A I
* pin sink7 u_load_n3_6/A I
* pin sink8 u_load_n3_7/A I
* pin sink9 u_load_n3_8/A I
* pin sink10 u_load_n3_9/A I
* written by tests/cases/paths.py, not edited by hand

.subckt path_tt_n3 drive sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10
R1 drive n2 2.90179
R2 n2 n3 1.42857
R3 n3 n4 2.4375
R4 n4 n1 3.28125
R5 n1 n6 2.40179
R6 n6 n7 3.15625
R7 n7 n8 4.34821
R8 n8 n9 3.33036
R9 n9 n10 2.29018
R10 n10 n11 1.5625
R11 n11 n12 2.12946
R12 n12 n13 2.71875
R13 n13 n5 4.07589
R14 drive n15 2.03125
R15 n15 n16 4.19196
R16 n16 n17 2.57589
R17 n17 n18 3.37054
R18 n18 n19 1.27679
R19 n19 n20 1.26786
R20 n20 n21 1.61607
R21 n21 n22 4.05357
R22 n22 n23 3.32143
R23 n23 n24 3.92411
R24 n24 n14 3.19643
R25 drive n25 2.34375
R26 n25 n26 2.73661
R27 n26 n27 3.01339
R28 n27 n28 3.97321
R29 n28 n29 2.45982
R30 n29 n30 4.08036
R31 n30 n31 3.08482
R32 n31 n32 3.85268
R33 n32 n33 2.66964
R34 n33 sink1 3.36607
R35 n1 n35 2.75893
R36 n35 n36 1.66518
R37 n36 n37 1.25446
R38 n37 n38 1.03125
R39 n38 n39 3.40179
R40 n39 n40 2.52232
R41 n40 n41 4.09821
R42 n41 n34 3.875
R43 n5 n43 2.26786
R44 n43 n44 4.37054
R45 n44 n45 3.00893
R46 n45 n46 3.62946
R47 n46 n42 2.34821
R48 n34 n47 1.50446
R49 n47 n48 1.54018
R50 n48 n49 3.04911
R51 n49 n50 1.29464
R52 n50 sink2 0.964286
R53 n14 n51 3.86607
R54 n51 n52 1.25
R55 n52 n53 2.5
R56 n53 sink3 2.63839
R57 drive n55 2.69196
R58 n55 n56 4.24107
R59 n56 n57 3.57143
R60 n57 n58 2.94643
R61 n58 n59 3.09821
R62 n59 n60 2.70089
R63 n60 n61 4.33929
R64 n61 n54 1.70089
R65 n14 n63 3.35268
R66 n63 n64 2.875
R67 n64 n65 1.04464
R68 n65 n66 1.95089
R69 n66 n67 4.20536
R70 n67 n68 3.69643
R71 n68 n69 0.9375
R72 n69 n62 1.95089
R73 n42 n70 3.84821
R74 n70 n71 1.28571
R75 n71 n72 1.09821
R76 n72 n73 4.40179
R77 n73 n74 2.48661
R78 n74 n75 2.03125
R79 n75 sink4 1.06696
R80 n54 n76 2.28571
R81 n76 sink5 2.20089
R82 n54 n78 0.915179
R83 n78 n79 1.41964
R84 n79 n80 1.64286
R85 n80 n81 2.46429
R86 n81 n82 1.97321
R87 n82 n83 3.08482
R88 n83 n84 1.91071
R89 n84 n85 4.14286
R90 n85 n86 4.32589
R91 n86 n77 1.10714
R92 n77 n88 1.63839
R93 n88 n89 2.90179
R94 n89 n90 3.64732
R95 n90 n91 1.12054
R96 n91 n92 1.55357
R97 n92 n93 2.52232
R98 n93 n87 3.28125
R99 n5 n94 3.99107
R100 n94 n95 3.72768
R101 n95 n96 1.08036
R102 n96 n97 4.37946
R103 n97 n98 3.08929
R104 n98 n99 1.20089
R105 n99 n100 1.80357
R106 n100 n101 3.11161
R107 n101 n102 2.27232
R108 n102 n103 2.48661
R109 n103 n104 3.76786
R110 n104 sink6 3.83482
R111 n87 n105 2.84375
R112 n105 n106 3.72321
R113 n106 n107 2.34375
R114 n107 n108 4.375
R115 n108 n109 3.05357
R116 n109 n110 4.34821
R117 n110 n111 1.04911
R118 n111 n112 4.04464
R119 n112 n113 2.89286
R120 n113 n114 3.44196
R121 n114 sink7 1.58036
R122 drive n115 1.92411
R123 n115 n116 1.26786
R124 n116 n117 0.90625
R125 n117 n118 4.12946
R126 n118 n119 3.29018
R127 n119 n120 1.625
R128 n120 sink8 1.8125
R129 n62 n121 2.55357
R130 n121 n122 3.81696
R131 n122 n123 1.3125
R132 n123 n124 4.34821
R133 n124 n125 4.26339
R134 n125 n126 1.76786
R135 n126 n127 3.18304
R136 n127 sink9 2.17857
R137 n34 n128 1.20536
R138 n128 n129 2.57143
R139 n129 n130 2.99554
R140 n130 n131 3.12946
R141 n131 n132 3.36607
R142 n132 sink10 4.07589
C1 drive 0 9.99e-16
C2 n2 0 3.6375e-16
C3 n3 0 3.2475e-16
C4 n4 0 4.80375e-16
C5 n1 0 7.09125e-16
C6 n6 0 4.66875e-16
C7 n7 0 6.30375e-16
C8 n8 0 6.45e-16
C9 n9 0 4.72125e-16
C10 n10 0 3.23625e-16
C11 n11 0 3.10125e-16
C12 n12 0 4.0725e-16
C13 n13 0 5.7075e-16
C14 n5 0 8.68125e-16
C15 n15 0 5.2275e-16
C16 n16 0 5.685e-16
C17 n17 0 4.995e-16
C18 n18 0 3.90375e-16
C19 n19 0 2.1375e-16
C20 n20 0 2.4225e-16
C21 n21 0 4.7625e-16
C22 n22 0 6.195e-16
C23 n23 0 6.08625e-16
C24 n24 0 5.98125e-16
C25 n14 0 8.74875e-16
C26 n25 0 4.2675e-16
C27 n26 0 4.83e-16
C28 n27 0 5.86875e-16
C29 n28 0 5.40375e-16
C30 n29 0 5.49375e-16
C31 n30 0 6.01875e-16
C32 n31 0 5.8275e-16
C33 n32 0 5.47875e-16
C34 n33 0 5.07e-16
C35 sink1 0 2.8275e-16
C36 n35 0 3.71625e-16
C37 n36 0 2.4525e-16
C38 n37 0 1.92e-16
C39 n38 0 3.72375e-16
C40 n39 0 4.97625e-16
C41 n40 0 5.56125e-16
C42 n41 0 6.6975e-16
C43 n34 0 5.53125e-16
C44 n43 0 5.57625e-16
C45 n44 0 6.19875e-16
C46 n45 0 5.57625e-16
C47 n46 0 5.02125e-16
C48 n42 0 5.205e-16
C49 n47 0 2.5575e-16
C50 n48 0 3.855e-16
C51 n49 0 3.64875e-16
C52 n50 0 1.8975e-16
C53 sink2 0 8.1e-17
C54 n51 0 4.2975e-16
C55 n52 0 3.15e-16
C56 n53 0 4.31625e-16
C57 sink3 0 2.21625e-16
C58 n55 0 5.82375e-16
C59 n56 0 6.5625e-16
C60 n57 0 5.475e-16
C61 n58 0 5.0775e-16
C62 n59 0 4.87125e-16
C63 n60 0 5.91375e-16
C64 n61 0 5.07375e-16
C65 n54 0 4.1175e-16
C66 n63 0 5.23125e-16
C67 n64 0 3.2925e-16
C68 n65 0 2.51625e-16
C69 n66 0 5.17125e-16
C70 n67 0 6.6375e-16
C71 n68 0 3.8925e-16
C72 n69 0 2.42625e-16
C73 n62 0 3.78375e-16
C74 n70 0 4.3125e-16
C75 n71 0 2.0025e-16
C76 n72 0 4.62e-16
C77 n73 0 5.78625e-16
C78 n74 0 3.795e-16
C79 n75 0 2.6025e-16
C80 sink4 0 8.9625e-17
C81 n76 0 3.76875e-16
C82 sink5 0 1.84875e-16
C83 n78 0 1.96125e-16
C84 n79 0 2.5725e-16
C85 n80 0 3.45e-16
C86 n81 0 3.7275e-16
C87 n82 0 4.24875e-16
C88 n83 0 4.19625e-16
C89 n84 0 5.085e-16
C90 n85 0 7.11375e-16
C91 n86 0 4.56375e-16
C92 n77 0 2.30625e-16
C93 n88 0 3.81375e-16
C94 n89 0 5.50125e-16
C95 n90 0 4.005e-16
C96 n91 0 2.24625e-16
C97 n92 0 3.42375e-16
C98 n93 0 4.875e-16
C99 n87 0 5.145e-16
C100 n94 0 6.48375e-16
C101 n95 0 4.03875e-16
C102 n96 0 4.58625e-16
C103 n97 0 6.27375e-16
C104 n98 0 3.60375e-16
C105 n99 0 2.52375e-16
C106 n100 0 4.12875e-16
C107 n101 0 4.5225e-16
C108 n102 0 3.9975e-16
C109 n103 0 5.25375e-16
C110 n104 0 6.38625e-16
C111 sink6 0 3.22125e-16
C112 n105 0 5.51625e-16
C113 n106 0 5.09625e-16
C114 n107 0 5.64375e-16
C115 n108 0 6.24e-16
C116 n109 0 6.2175e-16
C117 n110 0 4.53375e-16
C118 n111 0 4.27875e-16
C119 n112 0 5.8275e-16
C120 n113 0 5.32125e-16
C121 n114 0 4.21875e-16
C122 sink7 0 1.3275e-16
C123 n115 0 2.68125e-16
C124 n116 0 1.82625e-16
C125 n117 0 4.23e-16
C126 n118 0 6.2325e-16
C127 n119 0 4.12875e-16
C128 n120 0 2.8875e-16
C129 sink8 0 1.5225e-16
C130 n121 0 5.35125e-16
C131 n122 0 4.30875e-16
C132 n123 0 4.755e-16
C133 n124 0 7.23375e-16
C134 n125 0 5.06625e-16
C135 n126 0 4.15875e-16
C136 n127 0 4.50375e-16
C137 sink9 0 1.83e-16
C138 n128 0 3.1725e-16
C139 n129 0 4.67625e-16
C140 n130 0 5.145e-16
C141 n131 0 5.45625e-16
C142 n132 0 6.25125e-16
C143 sink10 0 3.42375e-16
.ends
