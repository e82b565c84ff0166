* ebufn_8 for the three-state tests: the cell's reduced netlist as fewer-nodes reduce wrote it from the
* Magic extraction of the kit's layout (make reduce), kept here so the tests need no extraction
* sky130_fd_sc_hd__ebufn_8 reduced by fewer-nodes
* written by fewer-nodes reduce from build/extracted/sky130_fd_sc_hd__ebufn_8.spice, f_max 1e+11 Hz

.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 VPWR.t10 TE_B.t8 a_407_309.t8 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15 nrd=0 nrs=0 sa=0.26 sb=7.08
X1 a_455_47.t3 a_301_47.t8 VGND.t5 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.68 sb=6.42
X2 Z.t7 a_116_47.t15 a_407_309.t4 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=5.34535 sb=1.54
X3 Z.t12 a_116_47.t11 a_455_47.t13 VNB.t13 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.17225 ps=1.18 w=0.65 l=0.15 nrd=0 nrs=0 sa=3.88 sb=3.22
X4 a_116_47.t2 A.t3 VPWR.t1 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.295 ps=2.59 w=1 l=0.15 nrd=0 nrs=0 sa=0.295 sb=1.185
X5 a_407_309.t3 a_116_47.t16 Z.t4 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=4.87855 sb=1.96
X6 VPWR.t8 TE_B.t2 a_407_309.t14 VPB.t17 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=2.78 sb=4.56
X7 a_407_309.t15 TE_B.t1 VPWR.t9 VPB.t18 sky130_fd_pr__pfet_01v8_hvt ad=0.38275 pd=1.77 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=3.2 sb=4.14
X8 VGND.t6 a_301_47.t9 a_455_47.t4 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.26 sb=6.84
X9 VGND.t8 a_301_47.t3 a_455_47.t6 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=2.78 sb=4.32
X10 Z.t13 a_116_47.t17 a_407_309.t7 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=4.39008 sb=2.38
X11 a_116_47.t0 A.t1 VGND.t0 VNB.t16 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.19175 ps=1.89 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.295 sb=1.185
X12 VGND.t4 a_301_47.t7 a_455_47.t2 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.1 sb=6
X13 a_407_309.t13 TE_B.t3 VPWR.t3 VPB.t16 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=2.36 sb=4.98
X14 VGND.t7 a_301_47.t5 a_455_47.t5 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.94 sb=5.16
X15 a_455_47.t14 a_116_47.t10 Z.t14 VNB.t14 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=4.3 sb=2.8
X16 VPWR.t4 TE_B.t4 a_407_309.t12 VPB.t15 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=1.94 sb=5.4
X17 a_455_47.t12 a_116_47.t8 Z.t11 VNB.t12 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=5.14 sb=1.96
X18 a_455_47.t0 a_116_47.t6 Z.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=5.98 sb=1.12
X19 a_301_47.t0 TE_B.t0 VGND.t1 VNB.t18 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.11537 ps=1.005 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.22 sb=0.26
X20 a_455_47.t8 a_301_47.t2 VGND.t10 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=3.2 sb=3.9
X21 a_301_47.t1 TE_B.t9 VPWR.t7 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1775 ps=1.355 w=1 l=0.15 nrd=0 nrs=0 sa=1.22 sb=0.26
X22 a_455_47.t1 a_301_47.t6 VGND.t3 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=1.52 sb=5.58
X23 a_455_47.t7 a_301_47.t4 VGND.t9 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=2.36 sb=4.74
X24 a_407_309.t5 a_116_47.t18 Z.t8 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=3.8604 sb=2.8
X25 Z.t5 a_116_47.t9 a_455_47.t9 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=4.72 sb=2.38
X26 Z.t10 a_116_47.t7 a_455_47.t11 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=5.56 sb=1.54
X27 VPWR.t2 A.t2 a_116_47.t3 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.1775 pd=1.355 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=0.715 sb=0.765
X28 Z.t2 a_116_47.t19 a_407_309.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.38275 ps=1.77 w=1 l=0.15 nrd=0 nrs=0 sa=3.23628 sb=3.22
X29 Z.t15 a_116_47.t5 a_455_47.t15 VNB.t15 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=6.4 sb=0.7
X30 a_407_309.t11 TE_B.t5 VPWR.t5 VPB.t14 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=1.52 sb=5.82
X31 VGND.t2 A.t0 a_116_47.t1 VNB.t17 sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.715 sb=0.765
X32 VPWR.t6 TE_B.t6 a_407_309.t10 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=1.1 sb=6.24
X33 a_407_309.t2 a_116_47.t12 Z.t3 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=6.68553 sb=0.28
X34 Z.t1 a_116_47.t13 a_407_309.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=6.24523 sb=0.7
X35 a_407_309.t9 TE_B.t7 VPWR.t0 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 nrd=0 nrs=0 sa=0.68 sb=6.66
X36 a_455_47.t10 a_116_47.t4 Z.t6 VNB.t10 sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0 sa=6.82 sb=0.28
X37 a_407_309.t6 a_116_47.t14 Z.t9 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0 sa=5.79938 sb=1.12
R0 A A.n1 153.71085018976686
R1 TE_B TE_B.n7 172.29381482963925
R2 VGND VGND.n23 8.9927857368445636
R3 VGND VGND.t0 166.89699967467334
R4 VGND VGND.n18 41.379443656183192
R5 VGND VGND.n14 0.77560775932220549
R6 VPB VPB.t8 213.084
R7 VPWR VPWR.n16 17.704679642367307
R8 VPWR VPWR.n14 56.004572517634898
R9 VPWR VPWR.t1 397.16509814849985
R10 VPWR VPWR.n21 8.0325208757511746
R11 VPWR VPWR.n12 1.0693021528332889
R12 Z Z.n4 70.568945032710118
R13 Z Z.t8 1215.6768228721003
R14 Z Z.t2 1215.6768228721089
R15 Z Z.t4 1207.0903744801349
R16 Z Z.t13 1207.0903744801349
R17 Z Z.t9 1206.1364260848165
R18 Z Z.t7 1206.1364260848165
R19 Z Z.t3 1202.6384430521068
R20 Z Z.t1 1202.6384430521068
R21 Z Z.t6 622.07657996049136
R22 Z Z.t15 622.07657996049136
R23 VGND.n8 VGND.n4 76.440329997463621
R24 VGND.n8 VGND.t10 4310.2492967870267
R25 VGND.n8 VGND.t8 4310.2492967870267
R26 VGND.n8 VGND.t9 422.85160000000008
R27 VGND.n8 VGND.t7 422.85160000000002
R28 VGND.n8 VGND.t3 9538.3286542952083
R29 VGND.n8 VGND.t4 9538.3286542948736
R30 VGND.n8 VGND.n12 5.9329559959347931
R31 VGND.n23 VGND.t0 1623.8512874240862
R32 VGND.n23 VGND.t1 563.26787892760262
R33 VGND.n23 VGND.n18 426.63522704222083
R34 VGND.n23 VGND.t2 345.64452116634129
R35 VGND.n23 VGND.n14 17.198527860667376
R36 VGND.t0 VGND.n18 136037.55717869179
R37 VGND.t0 VGND.n14 2549.8599203922663
R38 VGND.t1 VGND.t2 70.632651629334475
R39 VGND.n4 VGND.n18 82.502150082685674
R40 VGND.n4 VGND.t3 534.94049285307779
R41 VGND.n4 VGND.t4 534.94049285305903
R42 VGND.n4 VGND.t5 3706.4561647618871
R43 VGND.n4 VGND.t6 3706.4561647619089
R44 VGND.n4 VGND.n12 10.159806050618521
R45 VGND.n4 VGND.n14 15.106918374753924
R46 VGND.n18 VGND.t5 957.97320366655379
R47 VGND.n18 VGND.t6 957.97320366655913
R48 VGND.n18 VGND.n14 6.7462727743501691
R49 VGND.t10 VGND.t8 52.8792116206209
R50 VGND.t10 VGND.n12 483.42736457203586
R51 VGND.t8 VGND.n12 483.42736457203586
R52 VGND.t9 VGND.t7 52.969301671458155
R53 VGND.t3 VGND.t4 52.927301719027575
R54 VGND.t3 VGND.n12 2772.1824861883456
R55 VGND.t4 VGND.n12 2772.1824861883451
R56 VGND.t5 VGND.t6 52.904188725676548
R57 VGND.t5 VGND.n14 995.26777381692546
R58 VGND.t6 VGND.n14 995.26777381692546
R59 VGND.n12 VGND.n14 0.24213984810106981
R60 Z.n4 Z.n1 264.01180570316899
R61 Z.n4 Z.t14 691.45919211783826
R62 Z.n4 Z.t12 691.45919211783826
R63 Z.n4 Z.t0 394.92359999999996
R64 Z.n4 Z.t10 394.92360000000002
R65 Z.n4 Z.t6 1326.9093195570197
R66 Z.n4 Z.t15 1326.9093195570197
R67 Z.n1 Z.t14 2855.3241714221958
R68 Z.n1 Z.t12 2855.3241714221958
R69 Z.n1 Z.t11 24.9236
R70 Z.n1 Z.t5 24.9236
R71 Z.t8 Z.t2 54.380692591489925
R72 Z.t4 Z.t13 54.389345940403153
R73 Z.t9 Z.t7 54.390315097268861
R74 Z.t3 Z.t1 54.393882300223403
R75 Z.t14 Z.t12 52.183657998667961
R76 Z.t0 Z.t10 53.204961280864879
R77 Z.t6 Z.t15 52.964047398495687
R78 VPWR.n16 VPWR.n14 68.097805554320587
R79 VPWR.n16 VPWR.t1 140579.40525990014
R80 VPWR.n16 VPWR.n21 242.90626459796678
R81 VPWR.n16 VPWR.t0 1226.2231000000002
R82 VPWR.n16 VPWR.t10 1226.2231000000002
R83 VPWR.n16 VPWR.n12 10.261008271421828
R84 VPWR.n14 VPWR.n9 75.052790322025686
R85 VPWR.n14 VPWR.t1 444689.74618008628
R86 VPWR.n14 VPWR.n21 1245.8127167439279
R87 VPWR.n14 VPWR.t5 1226.2231000000002
R88 VPWR.n14 VPWR.t6 1226.2231000000002
R89 VPWR.n14 VPWR.n12 7.6564634834225531
R90 VPWR.n9 VPWR.t3 1226.2231000000002
R91 VPWR.n9 VPWR.t4 1226.2231000000002
R92 VPWR.n9 VPWR.t9 11390.290037731833
R93 VPWR.n9 VPWR.t8 11390.290037731833
R94 VPWR.n9 VPWR.n12 5.9699635048346327
R95 VPWR.t1 VPWR.n21 3896.3982854127503
R96 VPWR.t1 VPWR.n12 8490.515712507693
R97 VPWR.n21 VPWR.t7 857.12568862213504
R98 VPWR.n21 VPWR.t2 525.9673112158373
R99 VPWR.n21 VPWR.n12 23.786454572470834
R100 VPWR.t7 VPWR.t2 73.660645336851189
R101 VPWR.t0 VPWR.t10 57.922671258938337
R102 VPWR.t5 VPWR.t6 57.922671258938337
R103 VPWR.t3 VPWR.t4 57.922671258938337
R104 VPWR.t9 VPWR.t8 57.909270253205577
R105 VPWR.t9 VPWR.n12 1389.4142304560453
R106 VPWR.t8 VPWR.n12 1389.4142304560453
R107 TE_B.t1 TE_B.t2 887.58956349288678
R108 TE_B.t1 TE_B.n1 684.0126735968754
R109 TE_B.n7 TE_B.t9 212.08100000000002
R110 TE_B.n7 TE_B.n5 566.08091808230586
R111 TE_B.n7 TE_B.t8 734.55877994220532
R112 TE_B.n7 TE_B.t0 139.78
R113 TE_B.t2 TE_B.n1 386.30799578505389
R114 TE_B.n1 TE_B.t3 175.12700000000001
R115 TE_B.n1 TE_B.t4 485.21400000000006
R116 TE_B.n1 TE_B.n3 373.92567359687553
R117 TE_B.t4 TE_B.n3 485.21400000000006
R118 TE_B.n3 TE_B.t5 175.12700000000001
R119 TE_B.n3 TE_B.t6 485.21400000000006
R120 TE_B.n3 TE_B.n5 373.92567359687553
R121 TE_B.t6 TE_B.n5 485.21400000000006
R122 TE_B.n5 TE_B.t7 175.12700000000001
R123 TE_B.n5 TE_B.t8 407.15800668219146
R124 A.n1 A.t3 231.01699999999997
R125 A.n1 A.t2 374.6995109482603
R126 A.n1 A.t1 158.71600000000001
R127 A.n1 A.t0 252.51657778008294
R128 A.t2 A.t0 909.05213600716991
R129 VPB.t10 VPB.t11 556.38599999999997
R130 VPB.t10 VPB.t9 298.911
R131 VPB.t11 VPB.t12 248.59900000000002
R132 VPB.t18 VPB.t1 544.548
R133 VPB.t18 VPB.t17 248.59900000000002
R134 VPB.t1 VPB.t5 248.59900000000002
R135 VPB.t9 VPB.t8 248.59900000000002
R136 VPB.t0 VPB.t2 248.59900000000002
R137 VPB.t0 VPB.t6 248.59900000000002
R138 VPB.t6 VPB.t4 248.59900000000002
R139 VPB.t4 VPB.t3 248.59900000000002
R140 VPB.t3 VPB.t7 248.59900000000002
R141 VPB.t7 VPB.t5 248.59900000000002
R142 VPB.t17 VPB.t16 248.59900000000002
R143 VPB.t16 VPB.t15 248.59900000000002
R144 VPB.t15 VPB.t14 248.59900000000002
R145 VPB.t14 VPB.t13 248.59900000000002
R146 VPB.t13 VPB.t12 248.59900000000002
R147 VNB.t18 VNB.t4 3360.52
R148 VNB.t18 VNB.t17 1438.1900000000001
R149 VNB.t4 VNB.t3 1196.1199999999999
R150 VNB.t8 VNB.t13 1936.5699999999999
R151 VNB.t8 VNB.t6 1196.1199999999999
R152 VNB.t13 VNB.t14 1196.1199999999999
R153 VNB.t17 VNB.t16 1196.1199999999999
R154 VNB.t15 VNB.t10 1196.1199999999999
R155 VNB.t15 VNB.t0 1196.1199999999999
R156 VNB.t0 VNB.t11 1196.1199999999999
R157 VNB.t11 VNB.t12 1196.1199999999999
R158 VNB.t12 VNB.t9 1196.1199999999999
R159 VNB.t9 VNB.t14 1196.1199999999999
R160 VNB.t6 VNB.t7 1196.1199999999999
R161 VNB.t7 VNB.t5 1196.1199999999999
R162 VNB.t5 VNB.t1 1196.1199999999999
R163 VNB.t1 VNB.t2 1196.1199999999999
R164 VNB.t2 VNB.t3 1196.1199999999999
R165 a_455_47.t0 a_455_47.t15 52.510398271942123
R166 a_455_47.t0 a_455_47.n4 576.38464222056132
R167 a_455_47.t0 a_455_47.t10 3333.6910288390586
R168 a_455_47.t15 a_455_47.n4 576.38464222056132
R169 a_455_47.t15 a_455_47.t10 3333.6910288390586
R170 a_455_47.n4 a_455_47.n6 127.79448919061812
R171 a_455_47.n4 a_455_47.t10 477.69638310295989
R172 a_455_47.n4 a_455_47.t12 394.92359999999996
R173 a_455_47.n4 a_455_47.t11 394.92360000000002
R174 a_455_47.n4 a_455_47.t14 911.92059315369261
R175 a_455_47.n4 a_455_47.t9 911.92059315369261
R176 a_455_47.n6 a_455_47.n12 53.013800000000003
R177 a_455_47.n6 a_455_47.t8 426.96218838032928
R178 a_455_47.n6 a_455_47.t13 411.14855192720876
R179 a_455_47.n6 a_455_47.t14 891.83706894009549
R180 a_455_47.n6 a_455_47.t9 891.83706894009549
R181 a_455_47.n8 a_455_47.n12 121.64596669489843
R182 a_455_47.n8 a_455_47.t1 925.98420000000192
R183 a_455_47.n8 a_455_47.t5 925.98420000000192
R184 a_455_47.n8 a_455_47.t3 409.23160000000001
R185 a_455_47.n8 a_455_47.t2 409.23160000000001
R186 a_455_47.n8 a_455_47.t4 265.80799999999999
R187 a_455_47.n12 a_455_47.t7 409.23160000000001
R188 a_455_47.n12 a_455_47.t6 409.23160000000001
R189 a_455_47.n12 a_455_47.t1 925.98420000000192
R190 a_455_47.n12 a_455_47.t5 925.98420000000192
R191 a_455_47.t7 a_455_47.t6 53.079949965964808
R192 a_455_47.t1 a_455_47.t5 52.683221475910734
R193 a_455_47.t3 a_455_47.t2 53.079949965964808
R194 a_455_47.t8 a_455_47.t13 110.78053255864864
R195 a_455_47.t12 a_455_47.t11 53.204961280864879
R196 a_455_47.t14 a_455_47.t9 52.76383989932868
R197 a_407_309.t13 a_407_309.t14 57.914402218057582
R198 a_407_309.t13 a_407_309.n15 1233.6811000000046
R199 a_407_309.t14 a_407_309.n15 1233.6811000000046
R200 a_407_309.n15 a_407_309.n14 132.98027771702104
R201 a_407_309.n15 a_407_309.t11 2593.857400000009
R202 a_407_309.n15 a_407_309.t12 2593.8574000000031
R203 a_407_309.n15 a_407_309.n1 69.040437460749757
R204 a_407_309.n15 a_407_309.t15 8515.7206101777047
R205 a_407_309.n15 a_407_309.t1 16794.950967133365
R206 a_407_309.n14 a_407_309.t9 1233.6811
R207 a_407_309.n14 a_407_309.t10 1233.6811
R208 a_407_309.n14 a_407_309.t11 2593.857400000009
R209 a_407_309.n14 a_407_309.t12 2593.8574000000031
R210 a_407_309.n14 a_407_309.t8 874.17300000000012
R211 a_407_309.t9 a_407_309.t10 57.914402218057589
R212 a_407_309.t11 a_407_309.t12 57.848184935012078
R213 a_407_309.n7 a_407_309.n1 40.679135229510358
R214 a_407_309.n7 a_407_309.t2 377.6703262114421
R215 a_407_309.n7 a_407_309.t6 683.46004099447202
R216 a_407_309.n7 a_407_309.t0 683.46004099447055
R217 a_407_309.n7 a_407_309.t3 611.59550000000013
R218 a_407_309.n7 a_407_309.t4 611.5954999999999
R219 a_407_309.n7 a_407_309.t5 1210.7892315156405
R220 a_407_309.n7 a_407_309.t7 1210.7892315156316
R221 a_407_309.n1 a_407_309.t5 1318.8916304998606
R222 a_407_309.n1 a_407_309.t7 1318.8916304998515
R223 a_407_309.n1 a_407_309.t15 797.92087461212259
R224 a_407_309.n1 a_407_309.t1 568.76758105567501
R225 a_407_309.t2 a_407_309.t6 12244.759617384219
R226 a_407_309.t2 a_407_309.t0 12244.759617384196
R227 a_407_309.t6 a_407_309.t0 55.469985392320524
R228 a_407_309.t3 a_407_309.t4 55.609190154700848
R229 a_407_309.t5 a_407_309.t7 55.530526808989336
R230 a_407_309.t15 a_407_309.t1 146.28521601135995
R231 a_301_47.t0 a_301_47.t1 628.26812943375387
R232 a_301_47.t0 a_301_47.n6 946.63957340587251
R233 a_301_47.t1 a_301_47.n6 1040.729002374879
R234 a_301_47.n6 a_301_47.t2 126.61199999999999
R235 a_301_47.n6 a_301_47.n4 407.4903759939005
R236 a_301_47.n6 a_301_47.t3 388.08808526970955
R237 a_301_47.n2 a_301_47.n4 411.62726500381217
R238 a_301_47.n2 a_301_47.t5 392.02800000000002
R239 a_301_47.n2 a_301_47.t6 128.53399999999999
R240 a_301_47.n2 a_301_47.t7 341.86232776160051
R241 a_301_47.n2 a_301_47.t8 875.91634828875669
R242 a_301_47.n2 a_301_47.t9 1795.6169290588457
R243 a_301_47.n4 a_301_47.t3 393.97908853484972
R244 a_301_47.n4 a_301_47.t4 128.53399999999999
R245 a_301_47.n4 a_301_47.t5 392.02800000000002
R246 a_301_47.t7 a_301_47.t8 834.21037278413644
R247 a_301_47.t7 a_301_47.t9 1710.1202308806285
R248 a_301_47.t8 a_301_47.t9 560.69615883562028
R249 a_116_47.t0 a_116_47.t1 52.484539830428602
R250 a_116_47.t0 a_116_47.n1 495.99360000000007
R251 a_116_47.t1 a_116_47.n1 495.99360000000007
R252 a_116_47.n1 a_116_47.t2 1334.7135000000001
R253 a_116_47.n1 a_116_47.t3 1334.7135000000001
R254 a_116_47.n1 a_116_47.n10 48.729436295770924
R255 a_116_47.n1 a_116_47.n11 425.47458522889332
R256 a_116_47.n1 a_116_47.n21 420.8882844907892
R257 a_116_47.t2 a_116_47.t3 54.272432439963374
R258 a_116_47.n6 a_116_47.n10 36.637217842101826
R259 a_116_47.n6 a_116_47.n18 1337.8646532883615
R260 a_116_47.n6 a_116_47.n17 210.14823108503299
R261 a_116_47.n6 a_116_47.n16 161.57457788873594
R262 a_116_47.n6 a_116_47.n15 197.32057130742643
R263 a_116_47.n6 a_116_47.n14 229.45568866451097
R264 a_116_47.n10 a_116_47.n11 249.31586087448386
R265 a_116_47.n10 a_116_47.n21 342.69874647932511
R266 a_116_47.n10 a_116_47.n18 151.43887370511104
R267 a_116_47.n10 a_116_47.n17 474.73341974785347
R268 a_116_47.n11 a_116_47.n21 64.455425488484067
R269 a_116_47.n11 a_116_47.n18 68.191647517157904
R270 a_116_47.n11 a_116_47.t18 282.1213656102878
R271 a_116_47.n11 a_116_47.t10 190.12654055049185
R272 a_116_47.n21 a_116_47.t19 279.36519855910467
R273 a_116_47.n21 a_116_47.t11 188.26911119384818
R274 a_116_47.n21 a_116_47.t18 1636.2282577551885
R275 a_116_47.n21 a_116_47.t10 1102.6829447142316
R276 a_116_47.n18 a_116_47.n17 81.741202018459362
R277 a_116_47.n18 a_116_47.t17 221.72
R278 a_116_47.n18 a_116_47.t9 149.42099999999999
R279 a_116_47.n17 a_116_47.n16 84.141348396052635
R280 a_116_47.n17 a_116_47.t16 221.72
R281 a_116_47.n17 a_116_47.t8 149.42099999999999
R282 a_116_47.n16 a_116_47.n15 81.198752426577357
R283 a_116_47.n16 a_116_47.n14 3469.4622153277382
R284 a_116_47.n16 a_116_47.t15 221.72
R285 a_116_47.n16 a_116_47.t7 149.42099999999999
R286 a_116_47.n15 a_116_47.n14 74.883358330618123
R287 a_116_47.n15 a_116_47.t14 221.72
R288 a_116_47.n15 a_116_47.t6 149.42099999999999
R289 a_116_47.n14 a_116_47.t13 221.72
R290 a_116_47.n14 a_116_47.t5 149.42099999999999
R291 a_116_47.n14 a_116_47.t12 407.9556779856913
R292 a_116_47.n14 a_116_47.t4 274.92849251443261
R293 a_116_47.t19 a_116_47.t11 1798.6559462036641
R294 a_116_47.t18 a_116_47.t10 4722.4765747174461
R295 a_116_47.t12 a_116_47.t4 812.99716531716501
R296 VNB.t16 VNB 1025.24
C0 A VNB 1.3661975244282707e-16
C1 TE_B VNB 2.7175236697090226e-16
C2 VGND VNB 1.1528423094623611e-15
C3 VPB VNB 1.5423412865052621e-15
C4 VPWR VNB 9.2620228082231327e-16
C5 Z VNB 1.1560090372093832e-15
C6 VGND.n8 VNB 7.3727662621700696e-17
C7 VGND.n23 VNB 6.0354594421936357e-17
C8 VGND.t0 VNB 4.0199736080933214e-17
C9 VGND.t1 VNB 2.2339089466750872e-17
C10 VGND.n4 VNB 4.8041758469923549e-17
C11 VGND.n18 VNB 3.5308224057519576e-17
C12 VGND.t10 VNB 1.8466995314779755e-17
C13 VGND.t8 VNB 1.8466995314779755e-17
C14 VGND.t9 VNB 1.7280254332262549e-17
C15 VGND.t7 VNB 1.7280254332262549e-17
C16 VGND.t3 VNB 1.7553241114546424e-17
C17 VGND.t4 VNB 1.7553241114546431e-17
C18 VGND.t5 VNB 1.7731756614856829e-17
C19 VGND.t6 VNB 1.7731756614856823e-17
C20 VGND.t2 VNB 2.2217513152089306e-17
C21 VGND.n12 VNB 7.5317703986498683e-16
C22 VGND.n14 VNB 2.1020757764890808e-16
C23 Z.n4 VNB 2.1252516119972701e-16
C24 Z.n1 VNB 6.3186255411782021e-17
C25 Z.t8 VNB 5.9801578762513471e-17
C26 Z.t2 VNB 5.9801578762513459e-17
C27 Z.t4 VNB 5.9472058132406031e-17
C28 Z.t13 VNB 5.9472058132406031e-17
C29 Z.t9 VNB 5.9460314108884197e-17
C30 Z.t7 VNB 5.9460314108884197e-17
C31 Z.t3 VNB 5.9417091155970387e-17
C32 Z.t1 VNB 5.9417091155970387e-17
C33 Z.t14 VNB 5.3003599540383521e-17
C34 Z.t12 VNB 5.3003599540383521e-17
C35 Z.t11 VNB 1.9503730217399292e-17
C36 Z.t5 VNB 1.9503730217399292e-17
C37 Z.t0 VNB 3.7776581423145767e-17
C38 Z.t10 VNB 3.7776581423145761e-17
C39 Z.t6 VNB 4.0114819748851137e-17
C40 Z.t15 VNB 4.0114819748851137e-17
C41 VPWR.n16 VNB 5.5904138376006185e-17
C42 VPWR.n14 VNB 5.0219175706425082e-17
C43 VPWR.n9 VNB 6.5358131741122916e-17
C44 VPWR.t1 VNB 5.4664291567050052e-17
C45 VPWR.n21 VNB 8.3884820782351399e-17
C46 VPWR.t7 VNB 3.2921455332137827e-17
C47 VPWR.t0 VNB 2.334223754970128e-17
C48 VPWR.t10 VNB 2.334223754970128e-17
C49 VPWR.t5 VNB 2.334223754970128e-17
C50 VPWR.t6 VNB 2.334223754970128e-17
C51 VPWR.t3 VNB 2.334223754970128e-17
C52 VPWR.t4 VNB 2.334223754970128e-17
C53 VPWR.t9 VNB 2.3728121938544094e-17
C54 VPWR.t8 VNB 2.3728121938544094e-17
C55 VPWR.t2 VNB 3.3042304960660629e-17
C56 VPWR.n12 VNB 8.4896373153663696e-16
C57 TE_B.t1 VNB 4.9980843954596878e-17
C58 TE_B.n7 VNB 1.2119885681859897e-16
C59 TE_B.t9 VNB 3.3195477419776479e-17
C60 TE_B.t2 VNB 4.5737761858491915e-17
C61 TE_B.n1 VNB 6.6345789330815237e-17
C62 TE_B.t3 VNB 2.9048836974410463e-17
C63 TE_B.t4 VNB 3.8182521509994793e-17
C64 TE_B.n3 VNB 5.6541946884821932e-17
C65 TE_B.t5 VNB 2.9048836974410463e-17
C66 TE_B.t6 VNB 3.8182521509994793e-17
C67 TE_B.n5 VNB 6.6736736445884205e-17
C68 TE_B.t7 VNB 2.9048836974410463e-17
C69 TE_B.t8 VNB 4.6039041630598484e-17
C70 TE_B.t0 VNB 1.9559624742292544e-17
C71 A.n1 VNB 7.3494179347221951e-17
C72 A.t3 VNB 2.391959561123227e-17
C73 A.t2 VNB 2.8315289620896518e-17
C74 A.t1 VNB 1.4942164967625229e-17
C75 A.t0 VNB 2.1709018010196934e-17
C76 VPB.t10 VNB 5.450408797028682e-17
C77 VPB.t11 VNB 5.1292934142650813e-17
C78 VPB.t18 VNB 5.0538740628653982e-17
C79 VPB.t1 VNB 5.0538740628653982e-17
C80 VPB.t9 VNB 3.4887281415503136e-17
C81 VPB.t0 VNB 3.1683902778733072e-17
C82 VPB.t2 VNB 6.7138773127450317e-17
C83 VPB.t6 VNB 3.1683902778733072e-17
C84 VPB.t4 VNB 3.1683902778733072e-17
C85 VPB.t3 VNB 3.1683902778733072e-17
C86 VPB.t7 VNB 3.1683902778733072e-17
C87 VPB.t5 VNB 3.1683902778733072e-17
C88 VPB.t17 VNB 3.1683902778733072e-17
C89 VPB.t16 VNB 3.1683902778733072e-17
C90 VPB.t15 VNB 3.1683902778733072e-17
C91 VPB.t14 VNB 3.1683902778733072e-17
C92 VPB.t13 VNB 3.1683902778733072e-17
C93 VPB.t12 VNB 3.1683902778733072e-17
C94 VPB.t8 VNB 2.942132223674256e-17
C95 a_455_47.t0 VNB 5.5998164942150989e-17
C96 a_455_47.t15 VNB 5.5998164942150989e-17
C97 a_455_47.n4 VNB 2.1368638955817191e-16
C98 a_455_47.n6 VNB 2.3748410221143238e-16
C99 a_455_47.n8 VNB 2.8169339998828564e-16
C100 a_455_47.n12 VNB 1.7239339998828562e-16
C101 a_455_47.t7 VNB 4.2915763611607704e-17
C102 a_455_47.t6 VNB 4.2915763611607704e-17
C103 a_455_47.t1 VNB 4.9875072788498971e-17
C104 a_455_47.t5 VNB 4.9875072788498971e-17
C105 a_455_47.t3 VNB 4.2915763611607704e-17
C106 a_455_47.t2 VNB 4.2915763611607704e-17
C107 a_455_47.t4 VNB 1.0509000000000001e-16
C108 a_455_47.t8 VNB 8.0965590589595299e-17
C109 a_455_47.t13 VNB 8.0776980332337798e-17
C110 a_455_47.t10 VNB 1.0903824116450423e-16
C111 a_455_47.t12 VNB 4.2374470322867513e-17
C112 a_455_47.t11 VNB 4.2374470322867513e-17
C113 a_455_47.t14 VNB 4.7571712806960725e-17
C114 a_455_47.t9 VNB 4.7571712806960725e-17
C115 a_407_309.t13 VNB 4.1782654951915859e-17
C116 a_407_309.t14 VNB 4.1782654951915859e-17
C117 a_407_309.n15 VNB 1.136928441097155e-16
C118 a_407_309.n14 VNB 1.7185226552379201e-16
C119 a_407_309.t9 VNB 4.1782654951915859e-17
C120 a_407_309.t10 VNB 4.1782654951915859e-17
C121 a_407_309.t11 VNB 4.3497424572376252e-17
C122 a_407_309.t12 VNB 4.3497424572376258e-17
C123 a_407_309.n7 VNB 4.9191525824619337e-16
C124 a_407_309.n1 VNB 2.8226418354755459e-16
C125 a_407_309.t2 VNB 1.0745076725953905e-16
C126 a_407_309.t6 VNB 5.1357196238799245e-17
C127 a_407_309.t0 VNB 5.1357196238799269e-17
C128 a_407_309.t3 VNB 4.3747665540377588e-17
C129 a_407_309.t4 VNB 4.37476655403776e-17
C130 a_407_309.t5 VNB 4.6359047230759852e-17
C131 a_407_309.t7 VNB 4.6359047230759877e-17
C132 a_407_309.t15 VNB 1.234553391718917e-16
C133 a_407_309.t1 VNB 1.1717605516902435e-16
C134 a_407_309.t8 VNB 7.8940000000000007e-17
C135 a_301_47.t0 VNB 4.2154798576293266e-16
C136 a_301_47.t1 VNB 4.4582771502830493e-16
C137 a_301_47.n6 VNB 4.4428618536398088e-16
C138 a_301_47.t2 VNB 3.1240000000000003e-17
C139 a_301_47.n2 VNB 9.3899019224155989e-17
C140 a_301_47.n4 VNB 8.1406448367471929e-17
C141 a_301_47.t3 VNB 4.8189235293751392e-17
C142 a_301_47.t4 VNB 3.1379999999999998e-17
C143 a_301_47.t5 VNB 4.8334860367116638e-17
C144 a_301_47.t6 VNB 3.1379999999999998e-17
C145 a_301_47.t7 VNB 6.1306366658355936e-17
C146 a_301_47.t8 VNB 7.094302354506949e-17
C147 a_301_47.t9 VNB 7.0409160388860279e-17
C148 a_116_47.t0 VNB 4.5113327813100816e-17
C149 a_116_47.t1 VNB 4.5113327813100816e-17
C150 a_116_47.n1 VNB 5.1897890638308597e-16
C151 a_116_47.t2 VNB 6.6485815191799608e-17
C152 a_116_47.t3 VNB 6.6485815191799596e-17
C153 a_116_47.n6 VNB 1.643053866948767e-16
C154 a_116_47.n10 VNB 2.0747365160648558e-16
C155 a_116_47.n11 VNB 9.2615527326805717e-17
C156 a_116_47.n21 VNB 1.0225026592005877e-16
C157 a_116_47.n18 VNB 9.0470192424908795e-17
C158 a_116_47.n17 VNB 9.2915615595836665e-17
C159 a_116_47.n16 VNB 9.7738603583643611e-17
C160 a_116_47.n15 VNB 1.1140717974310472e-16
C161 a_116_47.n14 VNB 1.6249894228355138e-16
C162 a_116_47.t19 VNB 5.5487256780828883e-17
C163 a_116_47.t11 VNB 3.7497171304203419e-17
C164 a_116_47.t18 VNB 5.2588789982787619e-17
C165 a_116_47.t10 VNB 3.31962493557376e-17
C166 a_116_47.t17 VNB 5.0610000000000004e-17
C167 a_116_47.t9 VNB 3.0260000000000004e-17
C168 a_116_47.t16 VNB 5.0610000000000004e-17
C169 a_116_47.t8 VNB 3.0260000000000004e-17
C170 a_116_47.t15 VNB 5.0610000000000004e-17
C171 a_116_47.t7 VNB 3.0260000000000004e-17
C172 a_116_47.t14 VNB 5.0610000000000004e-17
C173 a_116_47.t6 VNB 3.0260000000000004e-17
C174 a_116_47.t13 VNB 5.0610000000000004e-17
C175 a_116_47.t5 VNB 3.0260000000000004e-17
C176 a_116_47.t12 VNB 6.47967739298949e-17
C177 a_116_47.t4 VNB 5.1311201074389112e-17
C178 A TE_B 6.5640000000000005e-17
C179 A VGND 7.3720000000000005e-17
C180 A VPB 7.2810000000000006e-17
C181 A VPWR 8.0340000000000002e-17
C182 TE_B VGND 6.0499999999999997e-17
C183 TE_B VPB 3.4070000000000004e-16
C184 TE_B VPWR 1.7389e-16
C185 TE_B Z 1.0178e-16
C186 VGND VPB 5.6800000000000006e-18
C187 VGND VPWR 6.8360000000000015e-17
C188 VGND Z 4.5860000000000001e-17
C189 VPB VPWR 1.9808000000000003e-16
C190 VPB Z 2.9660000000000004e-17
C191 VPWR Z 6.2370000000000003e-17
.ends
