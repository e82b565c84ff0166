* rc_tree_balanced: balanced binary met1 tree, 4 levels to 16 sinks, 4 um segments
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net tree drive sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12 sink13 sink14 sink15 sink16
* pin drive u_drv/Y O
* pin sink1 u_sink1/A I
* pin sink2 u_sink2/A I
* pin sink3 u_sink3/A1 I
* pin sink4 u_sink4/A I
* pin sink5 u_sink5/A I
* pin sink6 u_sink6/A2 I
* pin sink7 u_sink7/A I
* pin sink8 u_sink8/A I
* pin sink9 u_sink9/B1 I
* pin sink10 u_sink10/A I
* pin sink11 u_sink11/A I
* pin sink12 u_sink12/B2 I
* pin sink13 u_sink13/A I
* pin sink14 u_sink14/A I
* pin sink15 u_sink15/C1 I
* pin sink16 u_sink16/A I
* written by tests/cases/interconnect.py, not edited by hand

.subckt rc_tree_balanced drive sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12 sink13 sink14 sink15 sink16
R1 drive n2 3.57143
R2 n2 n3 3.57143
R3 n3 n4 3.57143
R4 n4 n5 3.57143
R5 n5 n6 3.57143
R6 n6 n7 3.57143
R7 n7 n8 3.57143
R8 n8 n9 3.57143
R9 n9 n10 3.57143
R10 n10 n11 3.57143
R11 n11 n12 3.57143
R12 n12 n13 3.57143
R13 n13 n14 3.57143
R14 n14 n15 3.57143
R15 n15 n16 3.57143
R16 n16 n1 3.57143
R17 n1 n18 3.57143
R18 n18 n19 3.57143
R19 n19 n20 3.57143
R20 n20 n21 3.57143
R21 n21 n22 3.57143
R22 n22 n23 3.57143
R23 n23 n24 3.57143
R24 n24 n17 3.57143
R25 n17 n26 3.57143
R26 n26 n27 3.57143
R27 n27 n28 3.57143
R28 n28 n25 3.57143
R29 n25 n29 3.57143
R30 n29 sink1 3.57143
R31 n25 n30 3.57143
R32 n30 sink2 3.57143
R33 n17 n32 3.57143
R34 n32 n33 3.57143
R35 n33 n34 3.57143
R36 n34 n31 3.57143
R37 n31 n35 3.57143
R38 n35 sink3 3.57143
R39 n31 n36 3.57143
R40 n36 sink4 3.57143
R41 n1 n38 3.57143
R42 n38 n39 3.57143
R43 n39 n40 3.57143
R44 n40 n41 3.57143
R45 n41 n42 3.57143
R46 n42 n43 3.57143
R47 n43 n44 3.57143
R48 n44 n37 3.57143
R49 n37 n46 3.57143
R50 n46 n47 3.57143
R51 n47 n48 3.57143
R52 n48 n45 3.57143
R53 n45 n49 3.57143
R54 n49 sink5 3.57143
R55 n45 n50 3.57143
R56 n50 sink6 3.57143
R57 n37 n52 3.57143
R58 n52 n53 3.57143
R59 n53 n54 3.57143
R60 n54 n51 3.57143
R61 n51 n55 3.57143
R62 n55 sink7 3.57143
R63 n51 n56 3.57143
R64 n56 sink8 3.57143
R65 drive n58 3.57143
R66 n58 n59 3.57143
R67 n59 n60 3.57143
R68 n60 n61 3.57143
R69 n61 n62 3.57143
R70 n62 n63 3.57143
R71 n63 n64 3.57143
R72 n64 n65 3.57143
R73 n65 n66 3.57143
R74 n66 n67 3.57143
R75 n67 n68 3.57143
R76 n68 n69 3.57143
R77 n69 n70 3.57143
R78 n70 n71 3.57143
R79 n71 n72 3.57143
R80 n72 n57 3.57143
R81 n57 n74 3.57143
R82 n74 n75 3.57143
R83 n75 n76 3.57143
R84 n76 n77 3.57143
R85 n77 n78 3.57143
R86 n78 n79 3.57143
R87 n79 n80 3.57143
R88 n80 n73 3.57143
R89 n73 n82 3.57143
R90 n82 n83 3.57143
R91 n83 n84 3.57143
R92 n84 n81 3.57143
R93 n81 n85 3.57143
R94 n85 sink9 3.57143
R95 n81 n86 3.57143
R96 n86 sink10 3.57143
R97 n73 n88 3.57143
R98 n88 n89 3.57143
R99 n89 n90 3.57143
R100 n90 n87 3.57143
R101 n87 n91 3.57143
R102 n91 sink11 3.57143
R103 n87 n92 3.57143
R104 n92 sink12 3.57143
R105 n57 n94 3.57143
R106 n94 n95 3.57143
R107 n95 n96 3.57143
R108 n96 n97 3.57143
R109 n97 n98 3.57143
R110 n98 n99 3.57143
R111 n99 n100 3.57143
R112 n100 n93 3.57143
R113 n93 n102 3.57143
R114 n102 n103 3.57143
R115 n103 n104 3.57143
R116 n104 n101 3.57143
R117 n101 n105 3.57143
R118 n105 sink13 3.57143
R119 n101 n106 3.57143
R120 n106 sink14 3.57143
R121 n93 n108 3.57143
R122 n108 n109 3.57143
R123 n109 n110 3.57143
R124 n110 n107 3.57143
R125 n107 n111 3.57143
R126 n111 sink15 3.57143
R127 n107 n112 3.57143
R128 n112 sink16 3.57143
C1 drive 0 6e-16
C2 n2 0 6e-16
C3 n3 0 6e-16
C4 n4 0 6e-16
C5 n5 0 6e-16
C6 n6 0 6e-16
C7 n7 0 6e-16
C8 n8 0 6e-16
C9 n9 0 6e-16
C10 n10 0 6e-16
C11 n11 0 6e-16
C12 n12 0 6e-16
C13 n13 0 6e-16
C14 n14 0 6e-16
C15 n15 0 6e-16
C16 n16 0 6e-16
C17 n1 0 9e-16
C18 n18 0 6e-16
C19 n19 0 6e-16
C20 n20 0 6e-16
C21 n21 0 6e-16
C22 n22 0 6e-16
C23 n23 0 6e-16
C24 n24 0 6e-16
C25 n17 0 9e-16
C26 n26 0 6e-16
C27 n27 0 6e-16
C28 n28 0 6e-16
C29 n25 0 9e-16
C30 n29 0 6e-16
C31 sink1 0 3e-16
C32 n30 0 6e-16
C33 sink2 0 3e-16
C34 n32 0 6e-16
C35 n33 0 6e-16
C36 n34 0 6e-16
C37 n31 0 9e-16
C38 n35 0 6e-16
C39 sink3 0 3e-16
C40 n36 0 6e-16
C41 sink4 0 3e-16
C42 n38 0 6e-16
C43 n39 0 6e-16
C44 n40 0 6e-16
C45 n41 0 6e-16
C46 n42 0 6e-16
C47 n43 0 6e-16
C48 n44 0 6e-16
C49 n37 0 9e-16
C50 n46 0 6e-16
C51 n47 0 6e-16
C52 n48 0 6e-16
C53 n45 0 9e-16
C54 n49 0 6e-16
C55 sink5 0 3e-16
C56 n50 0 6e-16
C57 sink6 0 3e-16
C58 n52 0 6e-16
C59 n53 0 6e-16
C60 n54 0 6e-16
C61 n51 0 9e-16
C62 n55 0 6e-16
C63 sink7 0 3e-16
C64 n56 0 6e-16
C65 sink8 0 3e-16
C66 n58 0 6e-16
C67 n59 0 6e-16
C68 n60 0 6e-16
C69 n61 0 6e-16
C70 n62 0 6e-16
C71 n63 0 6e-16
C72 n64 0 6e-16
C73 n65 0 6e-16
C74 n66 0 6e-16
C75 n67 0 6e-16
C76 n68 0 6e-16
C77 n69 0 6e-16
C78 n70 0 6e-16
C79 n71 0 6e-16
C80 n72 0 6e-16
C81 n57 0 9e-16
C82 n74 0 6e-16
C83 n75 0 6e-16
C84 n76 0 6e-16
C85 n77 0 6e-16
C86 n78 0 6e-16
C87 n79 0 6e-16
C88 n80 0 6e-16
C89 n73 0 9e-16
C90 n82 0 6e-16
C91 n83 0 6e-16
C92 n84 0 6e-16
C93 n81 0 9e-16
C94 n85 0 6e-16
C95 sink9 0 3e-16
C96 n86 0 6e-16
C97 sink10 0 3e-16
C98 n88 0 6e-16
C99 n89 0 6e-16
C100 n90 0 6e-16
C101 n87 0 9e-16
C102 n91 0 6e-16
C103 sink11 0 3e-16
C104 n92 0 6e-16
C105 sink12 0 3e-16
C106 n94 0 6e-16
C107 n95 0 6e-16
C108 n96 0 6e-16
C109 n97 0 6e-16
C110 n98 0 6e-16
C111 n99 0 6e-16
C112 n100 0 6e-16
C113 n93 0 9e-16
C114 n102 0 6e-16
C115 n103 0 6e-16
C116 n104 0 6e-16
C117 n101 0 9e-16
C118 n105 0 6e-16
C119 sink13 0 3e-16
C120 n106 0 6e-16
C121 sink14 0 3e-16
C122 n108 0 6e-16
C123 n109 0 6e-16
C124 n110 0 6e-16
C125 n107 0 9e-16
C126 n111 0 6e-16
C127 sink15 0 3e-16
C128 n112 0 6e-16
C129 sink16 0 3e-16
.ends
