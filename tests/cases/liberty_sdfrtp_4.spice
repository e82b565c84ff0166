* sdfrtp_4 for the scan flip-flop tests: the cell's reduced netlist as fewer-nodes reduce wrote it from the
* Magic extraction of the kit's layout (make reduce), kept here so the tests need no extraction
* sky130_fd_sc_hd__sdfrtp_4 reduced by fewer-nodes
* written by fewer-nodes reduce from build/extracted/sky130_fd_sc_hd__sdfrtp_4.spice, f_max 1e+11 Hz

.subckt sky130_fd_sc_hd__sdfrtp_4 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
X0 a_193_47.t1 a_27_47.t7 VPWR.t12 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1425 ps=1.285 w=1 l=0.15 nrd=0 nrs=0 sa=0.695 sb=0.265
X1 a_780_389.t0 a_299_66.t3 a_620_389.t1 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.0756 pd=0.82 as=0.1755 ps=1.19 w=0.54 l=0.15 nrd=0 nrs=0 sa=1.98 sb=0.71
X2 a_1245_303.t3 a_1079_413.t5 VPWR.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.12075 pd=1.165 as=0.2184 ps=2.2 w=0.84 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.502778
X3 VPWR.t11 a_1592_47.t5 a_1767_21.t1 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.525 sb=0.26
X4 VGND.t10 a_1767_21.t7 a_1701_47.t0 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.12495 pd=1.015 as=0.06705 ps=0.75 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.45515 sb=1.42
X5 a_1758_413.t0 a_193_47.t4 a_1592_47.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.0546 pd=0.68 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.165 sb=1.62
X6 a_1767_21.t0 a_1592_47.t4 a_1946_47.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.05145 ps=0.665 w=0.42 l=0.15 nrd=0 nrs=0 sa=3.65972 sb=0.28
X7 VGND.t3 SCD.t0 a_817_66.t0 VNB.t16 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0441 ps=0.63 w=0.42 l=0.18 nrd=0 nrs=0 sa=1.22535 sb=0.28
X8 a_538_389.t0 SCE.t2 VPWR.t2 VPB.t18 sky130_fd_pr__pfet_01v8_hvt ad=0.0702 pd=0.8 as=0.0729 ps=0.81 w=0.54 l=0.15 nrd=0 nrs=0 sa=0.77 sb=1.92
X9 VPWR.t9 SCD.t1 a_780_389.t1 VPB.t16 sky130_fd_pr__pfet_01v8_hvt ad=0.1512 pd=1.64 as=0.0756 ps=0.82 w=0.54 l=0.15 nrd=0 nrs=0 sa=2.41 sb=0.28
X10 VGND.t4 a_1767_21.t3 Q.t2 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.53 sb=0.26
X11 VPWR.t0 SCE.t3 a_299_66.t1 VPB.t17 sky130_fd_pr__pfet_01v8_hvt ad=0.0729 pd=0.81 as=0.189 ps=1.78 w=0.54 l=0.15 nrd=0 nrs=0 sa=0.35 sb=2.34
X12 a_1767_21.t2 RESET_B.t2 VPWR.t13 VPB.t15 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0798 ps=0.8 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.105 sb=0.68
X13 a_193_47.t0 a_27_47.t5 VGND.t9 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.68 sb=0.26
X14 a_620_389.t5 D.t0 a_569_119.t1 VNB.t20 sky130_fd_pr__nfet_01v8 ad=0.11028 pd=1.065 as=0.0441 ps=0.63 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.62 sb=0.454799
X15 VGND.t6 a_1767_21.t5 Q.t4 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.68 sb=1.11
X16 a_1187_47.t0 a_193_47.t3 a_1079_413.t2 VNB.t10 sky130_fd_pr__special_nfet_01v8 ad=0.0759 pd=0.8 as=0.063 ps=0.71 w=0.36 l=0.15 nrd=0 nrs=0 sa=0.76 sb=4.47
X17 a_1293_47.t0 a_1245_303.t4 a_1187_47.t1 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0759 ps=0.8 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.861765 sb=3.05295
X18 VPWR.t6 a_1767_21.t10 Q.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=0.68 sb=1.11
X19 VPWR.t10 a_1245_303.t5 a_1191_413.t0 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.1007 pd=0.94 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.345 sb=0.83
X20 a_620_389.t4 D.t1 a_538_389.t1 VPB.t20 sky130_fd_pr__pfet_01v8_hvt ad=0.1755 pd=1.19 as=0.0702 ps=0.8 w=0.54 l=0.15 nrd=0 nrs=0 sa=1.18 sb=1.51
X21 Q.t3 a_1767_21.t4 VGND.t5 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.091 ps=0.93 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.11 sb=0.68
X22 a_1191_413.t1 a_27_47.t6 a_1079_413.t0 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0861 ps=0.83 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.925 sb=1.25
X23 a_569_119.t0 a_299_66.t2 VGND.t8 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.887875
X24 VPWR.t5 a_1767_21.t12 a_1758_413.t1 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.0798 pd=0.8 as=0.0546 ps=0.68 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.575 sb=1.21
X25 VGND.t0 RESET_B.t1 a_1293_47.t1 VNB.t14 sky130_fd_pr__nfet_01v8 ad=0.1346 pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.34254 sb=2.55973
X26 Q.t0 a_1767_21.t11 VPWR.t4 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0 sa=0.26 sb=1.53
X27 Q.t5 a_1767_21.t6 VGND.t7 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.26 sb=1.53
X28 a_1191_413.t2 RESET_B.t3 VPWR.t14 VPB.t14 sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1007 ps=0.94 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.915 sb=0.26
X29 a_1079_413.t3 a_27_47.t3 a_620_389.t2 VNB.t13 sky130_fd_pr__special_nfet_01v8 ad=0.063 pd=0.71 as=0.0936 ps=1.24 w=0.36 l=0.15 nrd=0 nrs=0 sa=0.26 sb=4.97
X30 VPWR.t8 a_1767_21.t8 Q.t7 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=1.53 sb=0.26
X31 a_1946_47.t1 RESET_B.t0 VGND.t12 VNB.t15 sky130_fd_pr__nfet_01v8 ad=0.05145 pd=0.665 as=0.12495 ps=1.015 w=0.42 l=0.15 nrd=0 nrs=0 sa=3.06947 sb=0.675
X32 a_1701_47.t1 a_27_47.t2 a_1592_47.t3 VNB.t12 sky130_fd_pr__special_nfet_01v8 ad=0.06705 pd=0.75 as=0.0711 ps=0.755 w=0.36 l=0.15 nrd=0 nrs=0 sa=3.33 sb=1.9
X33 Q.t6 a_1767_21.t9 VPWR.t7 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.14 ps=1.28 w=1 l=0.15 nrd=0 nrs=0 sa=1.11 sb=0.68
X34 a_1592_47.t1 a_193_47.t2 a_1245_303.t0 VNB.t0 sky130_fd_pr__special_nfet_01v8 ad=0.0711 pd=0.755 as=0.0935 ps=0.965 w=0.36 l=0.15 nrd=0 nrs=0 sa=2.785 sb=2.445
X35 VGND.t2 SCE.t1 a_299_66.t0 VNB.t17 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.26
X36 a_1592_47.t2 a_27_47.t4 a_1245_303.t1 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.12075 ps=1.165 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.735 sb=2.05
X37 a_1245_303.t2 a_1079_413.t4 VGND.t11 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.0935 pd=0.965 as=0.1346 ps=1.15 w=0.64 l=0.15 nrd=0 nrs=0 sa=0.658544 sb=0.576905
X38 a_1079_413.t1 a_193_47.t5 a_620_389.t0 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.0861 pd=0.83 as=0.1533 ps=1.57 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.365 sb=1.81
X39 VPWR.t3 CLK.t1 a_27_47.t1 VPB.t19 sky130_fd_pr__pfet_01v8_hvt ad=0.1425 pd=1.285 as=0.26 ps=2.52 w=1 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.7
X40 a_817_66.t1 SCE.t0 a_620_389.t3 VNB.t18 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.11028 ps=1.065 w=0.42 l=0.5 nrd=0 nrs=0 sa=0.464053 sb=0.67
X41 VGND.t1 CLK.t0 a_27_47.t0 VNB.t19 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.68
R0 CLK CLK.t1 736.82129838914591
R1 CLK CLK.t0 732.67626060050884
R2 D D.t0 618.50414458447494
R3 D D.t1 432.40163848098683
R4 RESET_B RESET_B.t2 3743.0713162459979
R5 RESET_B RESET_B.t3 1030.6733310231969
R6 RESET_B RESET_B.t0 377.67084746469015
R7 RESET_B RESET_B.t1 351.85847870540539
R8 SCD SCD.t0 604.76190661361056
R9 SCD SCD.t1 466.75433858188603
R10 SCE SCE.t1 519.81759252228846
R11 SCE SCE.t2 1698.956383302964
R12 SCE SCE.t3 859.46788151647331
R13 VGND VGND.n1 27.270451814098958
R14 VGND VGND.t9 562.96713670350266
R15 VGND VGND.t1 562.96713670350266
R16 VGND VGND.n49 0.62016600580995351
R17 VPB VPB.t19 177.571
R18 VPWR VPWR.n2 32.536992210482545
R19 VPWR VPWR.t3 1732.9371200655758
R20 VPWR VPWR.t12 1559.6463402211136
R21 VPWR VPWR.n50 0.62943625957399041
R22 Q Q.n5 13.952824840473356
R23 Q Q.t1 613.23004248710504
R24 Q Q.t0 613.23004248706445
R25 Q Q.t4 611.32192466316496
R26 Q Q.t5 611.32192466316496
R27 Q.n3 Q.n5 254.81008998605523
R28 Q.n3 Q.t7 5374.4119007690106
R29 Q.n3 Q.t6 5374.4119007690106
R30 Q.n3 Q.t2 24.9236
R31 Q.n3 Q.t3 24.9236
R32 Q.n5 Q.t7 839.22926403978431
R33 Q.n5 Q.t6 839.22926403978431
R34 Q.n5 Q.t4 1230.4271074231133
R35 Q.n5 Q.t5 1230.4271074231133
R36 Q.t1 Q.t0 55.602452340502424
R37 Q.t7 Q.t6 55.213981091563234
R38 Q.t4 Q.t5 53.086883557556554
R39 VGND.t4 VGND.n19 14158.235415006451
R40 VGND.t4 VGND.t6 178633.36256687681
R41 VGND.t4 VGND.t5 166314.39557678299
R42 VGND.t4 VGND.n21 310.98270264765819
R43 VGND.t7 VGND.n19 293.27928522478311
R44 VGND.t7 VGND.n24 830361.33467936085
R45 VGND.t7 VGND.n21 35657.171953994861
R46 VGND.t7 VGND.n26 691225.40086107852
R47 VGND.t8 VGND.n1 785.14194278080163
R48 VGND.t8 VGND.n42 191483.46579262227
R49 VGND.t8 VGND.n49 413.78513190618855
R50 VGND.t8 VGND.n43 5098.7987275724017
R51 VGND.n1 VGND.t2 241.99600000000001
R52 VGND.n1 VGND.n42 10858.982911499286
R53 VGND.n1 VGND.t9 27553.87776464158
R54 VGND.n1 VGND.t1 27553.87776464158
R55 VGND.n1 VGND.n49 6.7615399436884376
R56 VGND.n1 VGND.n43 289.1516926680585
R57 VGND.t3 VGND.n33 73265.692162679785
R58 VGND.t3 VGND.n27 1941448.5201684972
R59 VGND.t3 VGND.n42 361.63390690388258
R60 VGND.t3 VGND.n26 6562.8095664348521
R61 VGND.t3 VGND.n43 870.25600807090325
R62 VGND.n33 VGND.t0 512.81264443644773
R63 VGND.n33 VGND.t11 426.40234555269456
R64 VGND.n33 VGND.n27 1845.6059500211652
R65 VGND.n33 VGND.n42 1715.3320306370315
R66 VGND.n33 VGND.n26 10.049909152745858
R67 VGND.n33 VGND.n43 14.739315758433731
R68 VGND.t12 VGND.t10 198.90640114037902
R69 VGND.t12 VGND.n24 1854.0674551964153
R70 VGND.t12 VGND.n27 1426.2122913643259
R71 VGND.t0 VGND.t11 155.53623244003427
R72 VGND.t10 VGND.n24 836.59048623736635
R73 VGND.t10 VGND.n27 643.53410172112103
R74 VGND.n19 VGND.n24 1078.3121051621433
R75 VGND.n19 VGND.t6 6427.2104456290763
R76 VGND.n19 VGND.t5 5983.9752504765029
R77 VGND.n19 VGND.n21 6.6530110511408207
R78 VGND.n19 VGND.n26 897.62936448849803
R79 VGND.n24 VGND.n27 35.853894028123534
R80 VGND.n24 VGND.n21 19.325648819680843
R81 VGND.n24 VGND.n26 12.9193478750053
R82 VGND.n27 VGND.n42 45454.137320963498
R83 VGND.n27 VGND.n26 7.8180299478762514
R84 VGND.n27 VGND.n43 376.83304054378249
R85 VGND.n42 VGND.n49 140.12532260196053
R86 VGND.n42 VGND.n26 153.65169055225442
R87 VGND.n42 VGND.n43 5.7807688089908904
R88 VGND.t6 VGND.t5 54.764980258888983
R89 VGND.t6 VGND.n21 517.05422239755637
R90 VGND.t5 VGND.n21 481.39697558611925
R91 VGND.t9 VGND.t1 52.868678810563615
R92 VGND.t9 VGND.n49 2081.4342763843401
R93 VGND.t1 VGND.n49 2081.4342763843401
R94 VGND.n49 VGND.n43 0.48187763530353767
R95 VGND.n21 VGND.n26 0.36446515641881566
R96 VGND.n26 VGND.n43 1.2738341798601129
R97 RESET_B.t2 RESET_B.t0 4864.0658798690401
R98 RESET_B.t3 RESET_B.t1 873.24825537205493
R99 VPWR.t1 VPWR.n11 504958.01799232111
R100 VPWR.t1 VPWR.n32 16166.87334113104
R101 VPWR.t1 VPWR.n24 3260.0419633647066
R102 VPWR.t1 VPWR.n30 1161.7920798409134
R103 VPWR.t9 VPWR.t14 86572653.04060559
R104 VPWR.t9 VPWR.t10 78702411.855095983
R105 VPWR.t9 VPWR.n49 230354.00996250557
R106 VPWR.t9 VPWR.n32 76485.690117998296
R107 VPWR.t9 VPWR.n30 1751.8746554922629
R108 VPWR.t9 VPWR.n50 1209.8815371160658
R109 VPWR.t11 VPWR.n11 10167.528530703072
R110 VPWR.t11 VPWR.n19 2698.9202012142005
R111 VPWR.t11 VPWR.n12 1046.5006845928681
R112 VPWR.t11 VPWR.n24 13820.201937751204
R113 VPWR.n11 VPWR.n19 311.74285100992125
R114 VPWR.n11 VPWR.t5 1813.4747011839511
R115 VPWR.n11 VPWR.t13 999.25741555630987
R116 VPWR.n11 VPWR.n32 70122.978297717724
R117 VPWR.n11 VPWR.n12 16.79556630717649
R118 VPWR.n11 VPWR.n24 9.5207426919411642
R119 VPWR.n11 VPWR.n30 669.13423820014873
R120 VPWR.t8 VPWR.n19 10054.52679665593
R121 VPWR.t8 VPWR.t6 172591.35481891566
R122 VPWR.t8 VPWR.t7 160688.71110558094
R123 VPWR.t8 VPWR.n12 265.29801170072722
R124 VPWR.n19 VPWR.t4 250.464
R125 VPWR.n19 VPWR.t6 6420.9353367429967
R126 VPWR.n19 VPWR.t7 5978.1199610841177
R127 VPWR.n19 VPWR.n12 5.9002963145944127
R128 VPWR.n19 VPWR.n24 423.7361262963164
R129 VPWR.t5 VPWR.t13 190.2989456673732
R130 VPWR.t14 VPWR.t10 213.47927189491909
R131 VPWR.t14 VPWR.n49 19424481.987132739
R132 VPWR.t14 VPWR.n32 1466.5338349615236
R133 VPWR.t14 VPWR.n30 19484.202592826256
R134 VPWR.t14 VPWR.n50 67773.701095329016
R135 VPWR.t10 VPWR.n49 17658619.988302492
R136 VPWR.t10 VPWR.n32 1333.2125772377485
R137 VPWR.t10 VPWR.n30 17712.911448023868
R138 VPWR.t10 VPWR.n50 61612.455541208197
R139 VPWR.t2 VPWR.t0 102.39615390309822
R140 VPWR.t2 VPWR.n49 1777.8160599007053
R141 VPWR.t2 VPWR.n2 4764.3801436778613
R142 VPWR.t0 VPWR.n49 1777.8160599007053
R143 VPWR.t0 VPWR.n2 4764.3801436778613
R144 VPWR.n49 VPWR.n2 35.006943674482876
R145 VPWR.n49 VPWR.n32 16115.331882579827
R146 VPWR.n49 VPWR.n30 352.55133843003341
R147 VPWR.n49 VPWR.n50 7.798929370226654
R148 VPWR.n2 VPWR.t3 110847.05419579618
R149 VPWR.n2 VPWR.t12 99762.536331510491
R150 VPWR.n2 VPWR.n50 10.109133016812066
R151 VPWR.n32 VPWR.n24 452.7185304544409
R152 VPWR.n32 VPWR.n30 6.9173456348093101
R153 VPWR.n32 VPWR.n50 56.124343556989828
R154 VPWR.t3 VPWR.t12 57.433849455398494
R155 VPWR.t3 VPWR.n50 5789.3037106233369
R156 VPWR.t6 VPWR.t7 58.463834176717448
R157 VPWR.t6 VPWR.n12 550.61445960389358
R158 VPWR.t12 VPWR.n50 5210.383135171418
R159 VPWR.t7 VPWR.n12 512.6417132693407
R160 VPWR.n12 VPWR.n24 0.36472490253461842
R161 VPWR.n24 VPWR.n30 0.4801472476423273
R162 VPWR.n30 VPWR.n50 1.2262592336521139
R163 SCD.t0 SCD.t1 748.76880768933165
R164 D.t0 D.t1 643.70770153150124
R165 SCE.t1 SCE.t0 729.32100000000003
R166 SCE.t1 SCE.t2 2306.1751487638994
R167 SCE.t1 SCE.t3 1166.6476485174101
R168 SCE.t2 SCE.t3 570.62702549296068
R169 CLK.t1 CLK.t0 2043.1842016021126
R170 VPB.t10 VPB.t17 774.31299999999999
R171 VPB.t10 VPB.t19 257.47800000000001
R172 VPB.t17 VPB.t18 268.68799999999999
R173 VPB.t16 VPB.t12 637.548
R174 VPB.t16 VPB.t13 275.084
R175 VPB.t12 VPB.t9 331.464
R176 VPB.t8 VPB.t2 556.38599999999997
R177 VPB.t8 VPB.t15 248.59900000000002
R178 VPB.t2 VPB.t4 248.59900000000002
R179 VPB.t14 VPB.t0 556.38599999999997
R180 VPB.t14 VPB.t7 337.38400000000001
R181 VPB.t0 VPB.t11 281.154
R182 VPB.t20 VPB.t13 511.78399999999993
R183 VPB.t20 VPB.t18 262.291
R184 VPB.t7 VPB.t9 248.59900000000002
R185 VPB.t3 VPB.t15 313.70699999999999
R186 VPB.t3 VPB.t1 242.679
R187 VPB.t11 VPB.t1 254.518
R188 VPB.t4 VPB.t5 254.518
R189 VPB.t5 VPB.t6 248.59900000000002
R190 VNB.t1 VNB.t5 2748.2199999999998
R191 VNB.t1 VNB.t15 1124.9200000000001
R192 VNB.t5 VNB.t4 1196.1199999999999
R193 VNB.t16 VNB.t13 2747.1599999999999
R194 VNB.t16 VNB.t18 1453.45
R195 VNB.t13 VNB.t10 1423.95
R196 VNB.t7 VNB.t17 2677.02
R197 VNB.t7 VNB.t19 1196.1199999999999
R198 VNB.t17 VNB.t6 2512.8200000000002
R199 VNB.t6 VNB.t20 951.35100000000011
R200 VNB.t8 VNB.t15 2121.6799999999998
R201 VNB.t8 VNB.t12 1366.99
R202 VNB.t14 VNB.t9 1879.6099999999999
R203 VNB.t14 VNB.t11 1025.24
R204 VNB.t9 VNB.t0 1352.75
R205 VNB.t20 VNB.t18 1863.0599999999999
R206 VNB.t0 VNB.t12 1552.0999999999999
R207 VNB.t10 VNB.t11 1509.3900000000001
R208 VNB.t4 VNB.t3 1224.5999999999999
R209 VNB.t3 VNB.t2 1196.1199999999999
R210 a_1946_47.t0 a_1946_47.t1 70.000500000000002
R211 a_1701_47.t1 a_1701_47.t0 93.517399999999995
R212 a_1293_47.t0 a_1293_47.t1 60.000500000000009
R213 a_1187_47.t0 a_1187_47.t1 111.39400000000001
R214 a_1758_413.t0 a_1758_413.t1 121.95299999999999
R215 a_817_66.t0 a_817_66.t1 60.000500000000009
R216 a_569_119.t0 a_569_119.t1 60.000500000000009
R217 a_1592_47.t1 a_1592_47.t3 145.91957059813993
R218 a_1592_47.t1 a_1592_47.n2 716.7089282292693
R219 a_1592_47.t3 a_1592_47.n2 631.38738750294635
R220 a_1592_47.n2 a_1592_47.t4 1796.3610788754308
R221 a_1592_47.n2 a_1592_47.t5 721.95384726858026
R222 a_1592_47.n2 a_1592_47.t2 1385.5014737233091
R223 a_1592_47.n2 a_1592_47.t0 1289.9498586869452
R224 a_1592_47.t4 a_1592_47.t5 3352.7806761704715
R225 a_1592_47.t2 a_1592_47.t0 138.11413683012759
R226 a_1767_21.t0 a_1767_21.t12 13772.474679497569
R227 a_1767_21.t0 a_1767_21.t7 2423.1376320287136
R228 a_1767_21.t0 a_1767_21.n5 322.58389114371056
R229 a_1767_21.t12 a_1767_21.t7 1784.4521896869924
R230 a_1767_21.t12 a_1767_21.n5 3943.3504296449692
R231 a_1767_21.t7 a_1767_21.n5 693.795490259546
R232 a_1767_21.n5 a_1767_21.t2 1631.1279000000006
R233 a_1767_21.n5 a_1767_21.t1 1631.1278999999997
R234 a_1767_21.n5 a_1767_21.n3 173.92500000000001
R235 a_1767_21.t2 a_1767_21.t1 131.75879894707634
R236 a_1767_21.n3 a_1767_21.n2 61.346000000000004
R237 a_1767_21.n3 a_1767_21.t11 212.08100000000002
R238 a_1767_21.n3 a_1767_21.t6 139.78
R239 a_1767_21.n2 a_1767_21.n1 62.806600000000003
R240 a_1767_21.n2 a_1767_21.t10 212.08100000000002
R241 a_1767_21.n2 a_1767_21.t5 139.78
R242 a_1767_21.n1 a_1767_21.t9 212.08100000000002
R243 a_1767_21.n1 a_1767_21.t4 139.78
R244 a_1767_21.n1 a_1767_21.t8 366.50412853054763
R245 a_1767_21.n1 a_1767_21.t3 241.55840026216396
R246 a_1767_21.t8 a_1767_21.t3 835.09841042610742
R247 a_1191_413.t1 a_1191_413.t0 129.67300140186751
R248 a_1191_413.t1 a_1191_413.t2 2710.6618999999969
R249 a_1191_413.t0 a_1191_413.t2 2710.6618999999969
R250 a_1079_413.t3 a_1079_413.t2 127.94831391144967
R251 a_1079_413.t3 a_1079_413.n3 812.87219602893299
R252 a_1079_413.t2 a_1079_413.n3 510.40999588933295
R253 a_1079_413.n3 a_1079_413.t4 518.69029538328107
R254 a_1079_413.n3 a_1079_413.t5 1042.315344704537
R255 a_1079_413.n3 a_1079_413.t1 2212.2533801338877
R256 a_1079_413.n3 a_1079_413.t0 1086.0241829588801
R257 a_1079_413.t4 a_1079_413.t5 752.43219139048801
R258 a_1079_413.t1 a_1079_413.t0 204.21700968355162
R259 a_780_389.t0 a_780_389.t1 102.148
R260 a_620_389.t2 a_620_389.n1 486.91290584325657
R261 a_620_389.t2 a_620_389.t0 4015.1931246807471
R262 a_620_389.n1 a_620_389.t5 415.16294223714334
R263 a_620_389.n1 a_620_389.t3 1147.7459403200212
R264 a_620_389.n1 a_620_389.t4 2063.7811293932809
R265 a_620_389.n1 a_620_389.t1 950.72827584943082
R266 a_620_389.n1 a_620_389.t0 927.83245540897258
R267 a_620_389.t5 a_620_389.t3 160.08141421561709
R268 a_620_389.t4 a_620_389.t1 257.37769990895191
R269 a_538_389.t0 a_538_389.t1 94.852400000000017
R270 a_1245_303.t2 a_1245_303.t0 96.389652082300131
R271 a_1245_303.t2 a_1245_303.n2 410.60623875782056
R272 a_1245_303.t0 a_1245_303.n2 971.38552869080149
R273 a_1245_303.n2 a_1245_303.t3 1142.1328822507764
R274 a_1245_303.n2 a_1245_303.t1 1646.792298073502
R275 a_1245_303.n2 a_1245_303.t4 1119.5590066164953
R276 a_1245_303.n2 a_1245_303.t5 484.61455893396874
R277 a_1245_303.t3 a_1245_303.t1 128.81285442920569
R278 a_1245_303.t4 a_1245_303.t5 778.88010021434343
R279 a_193_47.t0 a_193_47.t1 8356.9401430632879
R280 a_193_47.t0 a_193_47.n2 327.69937000779572
R281 a_193_47.t1 a_193_47.n2 359.55503271421873
R282 a_193_47.n2 a_193_47.t2 367.85447254700142
R283 a_193_47.n2 a_193_47.t4 330.57212057232556
R284 a_193_47.n2 a_193_47.t3 372.84267512789245
R285 a_193_47.n2 a_193_47.t5 330.34628756894045
R286 a_193_47.t2 a_193_47.t4 9447.8769264658349
R287 a_193_47.t3 a_193_47.t5 7015.7464915551564
R288 a_299_66.t0 a_299_66.n0 288.47399999999999
R289 a_299_66.n0 a_299_66.t1 700.67399999999998
R290 a_299_66.n0 a_299_66.t2 346.21899999999999
R291 a_299_66.n0 a_299_66.t3 1108.99
R292 a_27_47.t0 a_27_47.n2 273.74662300567093
R293 a_27_47.t0 a_27_47.t5 96012.511140873015
R294 a_27_47.t0 a_27_47.t7 137029.5969021135
R295 a_27_47.n2 a_27_47.t1 391.17500000000001
R296 a_27_47.n2 a_27_47.t2 491.0903922829437
R297 a_27_47.n2 a_27_47.t4 1219.3625806886257
R298 a_27_47.n2 a_27_47.n3 183.92810025699148
R299 a_27_47.n2 a_27_47.t5 431.73627259063636
R300 a_27_47.n2 a_27_47.t7 616.17644094646437
R301 a_27_47.t2 a_27_47.t4 1239.3578203564921
R302 a_27_47.t2 a_27_47.n3 6274.7023333615025
R303 a_27_47.t4 a_27_47.n3 15579.895983491882
R304 a_27_47.n3 a_27_47.t3 279.101
R305 a_27_47.n3 a_27_47.t6 532.726
R306 a_27_47.t5 a_27_47.t7 677.5684876835445
R307 VNB.t19 VNB 726.21500000000003
C0 CLK VNB 2.2647338275552333e-16
C1 D VNB 9.8287571788529465e-17
C2 RESET_B VNB 9.635667354708827e-16
C3 SCD VNB 3.0291932211886962e-16
C4 SCE VNB 3.8440319782950317e-16
C5 VGND VNB 1.2518260550490543e-15
C6 VPB VNB 2.0955997924655986e-15
C7 VPWR VNB 9.864552806816992e-16
C8 Q VNB 4.97836449384309e-17
C9 Q.n3 VNB 1.8670985789347779e-17
C10 Q.n5 VNB 7.8101551416454809e-17
C11 Q.t1 VNB 1.4233458782199621e-17
C12 Q.t0 VNB 1.4233458782199621e-17
C13 Q.t7 VNB 1.7517326855427825e-17
C14 Q.t6 VNB 1.7517326855427825e-17
C15 Q.t4 VNB 9.2915750927207438e-18
C16 Q.t5 VNB 9.2915750927207438e-18
C17 Q.t2 VNB 4.7245481975350703e-18
C18 Q.t3 VNB 4.7245481975350703e-18
C19 VGND.t4 VNB 2.614889404806712e-17
C20 VGND.t7 VNB 2.4728973738023723e-17
C21 VGND.t8 VNB 1.9122659970489245e-17
C22 VGND.n1 VNB 6.4272710996298092e-17
C23 VGND.t2 VNB 1.6579139087304336e-17
C24 VGND.t3 VNB 1.8294117642312185e-17
C25 VGND.n33 VNB 5.934131109294353e-17
C26 VGND.t12 VNB 1.9343520560949013e-17
C27 VGND.t0 VNB 1.6300828013098299e-17
C28 VGND.t11 VNB 2.4959025918705555e-17
C29 VGND.t10 VNB 1.8737112585757454e-17
C30 VGND.n19 VNB 3.7323547705612963e-17
C31 VGND.n24 VNB 2.1489316268392272e-17
C32 VGND.n27 VNB 2.3346671332127438e-17
C33 VGND.n42 VNB 3.9576382283604568e-17
C34 VGND.t6 VNB 1.5146554880416493e-17
C35 VGND.t5 VNB 1.5201013700457324e-17
C36 VGND.t9 VNB 1.4613945196393323e-17
C37 VGND.t1 VNB 1.4613945196393323e-17
C38 VGND.n49 VNB 2.2179349282675522e-16
C39 VGND.n21 VNB 3.2742351970649716e-16
C40 VGND.n26 VNB 2.6374028372223172e-16
C41 VGND.n43 VNB 3.0453697847811639e-16
C42 RESET_B.t2 VNB 1.0734931681543474e-16
C43 RESET_B.t3 VNB 8.8716764144401172e-17
C44 RESET_B.t0 VNB 8.0592568927328191e-17
C45 RESET_B.t1 VNB 8.9314614641953277e-17
C46 VPWR.t1 VNB 3.4381049373965002e-17
C47 VPWR.t9 VNB 2.4901872870098821e-17
C48 VPWR.t11 VNB 1.7755577742798795e-17
C49 VPWR.n11 VNB 4.3850683452587156e-17
C50 VPWR.t8 VNB 4.7314896643823712e-17
C51 VPWR.n19 VNB 8.4075909567403421e-17
C52 VPWR.t4 VNB 4.5383462569872655e-17
C53 VPWR.t5 VNB 1.3297020223797222e-17
C54 VPWR.t14 VNB 1.2515347247782588e-17
C55 VPWR.t10 VNB 1.2282273156509953e-17
C56 VPWR.t13 VNB 1.3169948562652792e-17
C57 VPWR.t2 VNB 1.2449130946023539e-17
C58 VPWR.t0 VNB 1.2449130946023539e-17
C59 VPWR.n49 VNB 2.9070201631034076e-17
C60 VPWR.n2 VNB 2.2516664346626759e-17
C61 VPWR.n32 VNB 4.2585607134966099e-17
C62 VPWR.t3 VNB 2.4290949278690004e-17
C63 VPWR.t6 VNB 2.6444153915692066e-17
C64 VPWR.t12 VNB 2.4320399950378996e-17
C65 VPWR.t7 VNB 2.6659756281868411e-17
C66 VPWR.n12 VNB 4.0102912530265742e-16
C67 VPWR.n24 VNB 1.6960697739699346e-16
C68 VPWR.n30 VNB 3.6065936252406725e-16
C69 VPWR.n50 VNB 3.6830521825198648e-16
C70 SCD.t0 VNB 1.0236576041651629e-16
C71 SCD.t1 VNB 9.1024917464614165e-17
C72 D.t0 VNB 1.1719798482377082e-16
C73 D.t1 VNB 1.2905444338769979e-16
C74 SCE.t1 VNB 1.6598596708601282e-16
C75 SCE.t0 VNB 2.007533319532446e-16
C76 SCE.t2 VNB 7.7599081393954184e-17
C77 SCE.t3 VNB 8.8878421737285386e-17
C78 CLK.t1 VNB 6.390743606064261e-17
C79 CLK.t0 VNB 4.6579181183834072e-17
C80 VPB.t10 VNB 1.0730898926500442e-16
C81 VPB.t17 VNB 1.0091789891323097e-16
C82 VPB.t16 VNB 8.8474639667732638e-17
C83 VPB.t12 VNB 1.0094210758880589e-16
C84 VPB.t8 VNB 8.4036382479001069e-17
C85 VPB.t2 VNB 8.4036382479001069e-17
C86 VPB.t14 VNB 9.330830522418758e-17
C87 VPB.t0 VNB 8.7433666618011973e-17
C88 VPB.t20 VNB 6.9180325234537752e-17
C89 VPB.t13 VNB 7.0318132986558022e-17
C90 VPB.t7 VNB 6.1175323177770992e-17
C91 VPB.t9 VNB 6.0553967171348572e-17
C92 VPB.t3 VNB 5.8084682262708834e-17
C93 VPB.t15 VNB 5.8706038269131242e-17
C94 VPB.t11 VNB 5.5922040578017806e-17
C95 VPB.t18 VNB 4.7449004126802986e-17
C96 VPB.t19 VNB 4.5415475378511426e-17
C97 VPB.t4 VNB 5.2524756439006908e-17
C98 VPB.t5 VNB 5.2524756439006908e-17
C99 VPB.t1 VNB 5.1903400432584488e-17
C100 VPB.t6 VNB 1.2296393280343943e-16
C101 a_1946_47.t0 VNB 5.4500000000000003e-18
C102 a_1946_47.t1 VNB 5.4500000000000003e-18
C103 a_1701_47.t1 VNB 4.5400000000000005e-18
C104 a_1701_47.t0 VNB 5.1400000000000004e-18
C105 a_1293_47.t0 VNB 6.0700000000000001e-18
C106 a_1293_47.t1 VNB 6.0700000000000001e-18
C107 a_1187_47.t0 VNB 5.890000000000001e-18
C108 a_1187_47.t1 VNB 6.8600000000000005e-18
C109 a_1758_413.t0 VNB 3.7300000000000002e-18
C110 a_1758_413.t1 VNB 3.7300000000000002e-18
C111 a_817_66.t0 VNB 2.7800000000000002e-18
C112 a_817_66.t1 VNB 2.7800000000000002e-18
C113 a_569_119.t0 VNB 3.6400000000000007e-18
C114 a_569_119.t1 VNB 3.6400000000000007e-18
C115 a_1592_47.t1 VNB 8.3895270015754446e-17
C116 a_1592_47.t3 VNB 8.8391830774509278e-17
C117 a_1592_47.n2 VNB 7.0523409839032614e-16
C118 a_1592_47.t4 VNB 1.1636257150827332e-16
C119 a_1592_47.t5 VNB 8.6392374863981917e-17
C120 a_1592_47.t2 VNB 4.7535074865570537e-17
C121 a_1592_47.t0 VNB 4.7958779581584409e-17
C122 a_1767_21.t0 VNB 9.7818364360041981e-17
C123 a_1767_21.t12 VNB 9.4422659002437317e-17
C124 a_1767_21.t7 VNB 1.1819627441970993e-16
C125 a_1767_21.n5 VNB 4.107677020844675e-16
C126 a_1767_21.t2 VNB 4.3027500066671652e-17
C127 a_1767_21.t1 VNB 4.302750006667167e-17
C128 a_1767_21.n3 VNB 1.1545000000000001e-16
C129 a_1767_21.n2 VNB 1.1558000000000002e-16
C130 a_1767_21.n1 VNB 1.6856782648878493e-16
C131 a_1767_21.t11 VNB 5.4570000000000005e-17
C132 a_1767_21.t6 VNB 3.2160000000000001e-17
C133 a_1767_21.t10 VNB 5.4570000000000005e-17
C134 a_1767_21.t5 VNB 3.2160000000000001e-17
C135 a_1767_21.t9 VNB 5.4570000000000005e-17
C136 a_1767_21.t4 VNB 3.2160000000000001e-17
C137 a_1767_21.t8 VNB 6.9897121259240593e-17
C138 a_1767_21.t3 VNB 5.5415052251974532e-17
C139 a_1191_413.t1 VNB 8.5229585219757575e-17
C140 a_1191_413.t0 VNB 8.5229585219757599e-17
C141 a_1191_413.t2 VNB 1.6022082956048486e-16
C142 a_1079_413.t3 VNB 5.7151931413621165e-17
C143 a_1079_413.t2 VNB 6.4177719425479092e-17
C144 a_1079_413.n3 VNB 5.8577953758531837e-16
C145 a_1079_413.t4 VNB 1.359368049758106e-16
C146 a_1079_413.t5 VNB 1.3706743411264137e-16
C147 a_1079_413.t1 VNB 6.8041821769824464e-17
C148 a_1079_413.t0 VNB 7.437475071730503e-17
C149 a_780_389.t0 VNB 8.6900000000000008e-18
C150 a_780_389.t1 VNB 8.6900000000000008e-18
C151 a_620_389.t2 VNB 1.4689057799188012e-16
C152 a_620_389.n1 VNB 4.6383014156969817e-16
C153 a_620_389.t5 VNB 7.5456378542671733e-17
C154 a_620_389.t3 VNB 6.6432098462989544e-17
C155 a_620_389.t4 VNB 9.5957517592295975e-17
C156 a_620_389.t1 VNB 9.3318180524869763e-17
C157 a_620_389.t0 VNB 1.1244510531559475e-16
C158 a_538_389.t0 VNB 8.0000000000000006e-18
C159 a_538_389.t1 VNB 8.0000000000000006e-18
C160 a_1245_303.t2 VNB 1.1169967046551969e-16
C161 a_1245_303.t0 VNB 5.6962384791905218e-17
C162 a_1245_303.n2 VNB 5.273804110558868e-16
C163 a_1245_303.t3 VNB 1.2318740794793293e-16
C164 a_1245_303.t1 VNB 5.8161832797583264e-17
C165 a_1245_303.t4 VNB 1.1097599579549913e-16
C166 a_1245_303.t5 VNB 1.2724229714567307e-16
C167 a_193_47.t0 VNB 1.9862996478318766e-16
C168 a_193_47.t1 VNB 2.2786405735257987e-16
C169 a_193_47.n2 VNB 1.9883670669819915e-15
C170 a_193_47.t2 VNB 1.4596136848269728e-16
C171 a_193_47.t4 VNB 1.0622730255471185e-16
C172 a_193_47.t3 VNB 1.4094630710527991e-16
C173 a_193_47.t5 VNB 1.0676393273955194e-16
C174 a_299_66.t0 VNB 9.3210000000000002e-17
C175 a_299_66.n0 VNB 9.1843000000000002e-16
C176 a_299_66.t1 VNB 1.4308000000000002e-16
C177 a_299_66.t2 VNB 9.836000000000001e-17
C178 a_299_66.t3 VNB 1.4209000000000001e-16
C179 a_27_47.t0 VNB 1.5376148088235654e-16
C180 a_27_47.n2 VNB 1.5173510337238342e-15
C181 a_27_47.t1 VNB 2.3084000000000002e-16
C182 a_27_47.t2 VNB 1.2933182364250746e-16
C183 a_27_47.t4 VNB 1.3060004440391383e-16
C184 a_27_47.n3 VNB 3.0049367611968842e-16
C185 a_27_47.t3 VNB 6.8010000000000007e-17
C186 a_27_47.t6 VNB 1.1193e-16
C187 a_27_47.t5 VNB 9.9495806628901201e-17
C188 a_27_47.t7 VNB 1.1974613459879831e-16
C189 CLK VGND 1.729e-17
C190 CLK VPB 4.0890000000000004e-17
C191 CLK VPWR 1.8850000000000001e-17
C192 D SCD 5.6600000000000007e-18
C193 D SCE 5.1600000000000003e-17
C194 D VGND 1.7900000000000001e-18
C195 D VPB 6.9459999999999999e-17
C196 D VPWR 6.3580000000000002e-17
C197 RESET_B VGND 2.7676000000000003e-16
C198 RESET_B VPB 1.5364000000000002e-16
C199 RESET_B VPWR 7.4060000000000002e-17
C200 RESET_B Q 2.8400000000000003e-18
C201 SCD SCE 3.3759999999999999e-17
C202 SCD VGND 7.3610000000000002e-17
C203 SCD VPB 6.9910000000000011e-17
C204 SCD VPWR 1.261e-17
C205 SCE VGND 9.4690000000000004e-17
C206 SCE VPB 1.8257000000000003e-16
C207 SCE VPWR 7.2330000000000009e-17
C208 VGND VPB 1.4580000000000001e-17
C209 VGND VPWR 8.65e-17
C210 VGND Q 1.9527000000000002e-16
C211 VPB VPWR 3.2902000000000002e-16
C212 VPB Q 1.2810000000000002e-17
C213 VPWR Q 3.7292e-16
.ends
