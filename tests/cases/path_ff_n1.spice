* path_ff_n1: rc_wire_li1 as net n1 of the ff path: 100 um li1 wire at minimum width, 50 segments, driven at one end with its sink at the other
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net n1 drive sink1
* pin drive u1/Z O
* pin sink1 u2/A I
* written by tests/cases/paths.py, not edited by hand

.subckt path_ff_n1 drive sink1
R1 drive n1 150.588
R2 n1 n2 150.588
R3 n2 n3 150.588
R4 n3 n4 150.588
R5 n4 n5 150.588
R6 n5 n6 150.588
R7 n6 n7 150.588
R8 n7 n8 150.588
R9 n8 n9 150.588
R10 n9 n10 150.588
R11 n10 n11 150.588
R12 n11 n12 150.588
R13 n12 n13 150.588
R14 n13 n14 150.588
R15 n14 n15 150.588
R16 n15 n16 150.588
R17 n16 n17 150.588
R18 n17 n18 150.588
R19 n18 n19 150.588
R20 n19 n20 150.588
R21 n20 n21 150.588
R22 n21 n22 150.588
R23 n22 n23 150.588
R24 n23 n24 150.588
R25 n24 n25 150.588
R26 n25 n26 150.588
R27 n26 n27 150.588
R28 n27 n28 150.588
R29 n28 n29 150.588
R30 n29 n30 150.588
R31 n30 n31 150.588
R32 n31 n32 150.588
R33 n32 n33 150.588
R34 n33 n34 150.588
R35 n34 n35 150.588
R36 n35 n36 150.588
R37 n36 n37 150.588
R38 n37 n38 150.588
R39 n38 n39 150.588
R40 n39 n40 150.588
R41 n40 n41 150.588
R42 n41 n42 150.588
R43 n42 n43 150.588
R44 n43 n44 150.588
R45 n44 n45 150.588
R46 n45 n46 150.588
R47 n46 n47 150.588
R48 n47 n48 150.588
R49 n48 n49 150.588
R50 n49 sink1 150.588
C1 drive 0 9e-17
C2 n1 0 1.8e-16
C3 n2 0 1.8e-16
C4 n3 0 1.8e-16
C5 n4 0 1.8e-16
C6 n5 0 1.8e-16
C7 n6 0 1.8e-16
C8 n7 0 1.8e-16
C9 n8 0 1.8e-16
C10 n9 0 1.8e-16
C11 n10 0 1.8e-16
C12 n11 0 1.8e-16
C13 n12 0 1.8e-16
C14 n13 0 1.8e-16
C15 n14 0 1.8e-16
C16 n15 0 1.8e-16
C17 n16 0 1.8e-16
C18 n17 0 1.8e-16
C19 n18 0 1.8e-16
C20 n19 0 1.8e-16
C21 n20 0 1.8e-16
C22 n21 0 1.8e-16
C23 n22 0 1.8e-16
C24 n23 0 1.8e-16
C25 n24 0 1.8e-16
C26 n25 0 1.8e-16
C27 n26 0 1.8e-16
C28 n27 0 1.8e-16
C29 n28 0 1.8e-16
C30 n29 0 1.8e-16
C31 n30 0 1.8e-16
C32 n31 0 1.8e-16
C33 n32 0 1.8e-16
C34 n33 0 1.8e-16
C35 n34 0 1.8e-16
C36 n35 0 1.8e-16
C37 n36 0 1.8e-16
C38 n37 0 1.8e-16
C39 n38 0 1.8e-16
C40 n39 0 1.8e-16
C41 n40 0 1.8e-16
C42 n41 0 1.8e-16
C43 n42 0 1.8e-16
C44 n43 0 1.8e-16
C45 n44 0 1.8e-16
C46 n45 0 1.8e-16
C47 n46 0 1.8e-16
C48 n47 0 1.8e-16
C49 n48 0 1.8e-16
C50 n49 0 1.8e-16
C51 sink1 0 9e-17
.ends
