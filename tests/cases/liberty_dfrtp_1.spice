* dfrtp_1 for the flip-flop tests: the cell's reduced netlist as fewer-nodes reduce wrote it from the
* Magic extraction of the kit's layout (make reduce), kept here so the tests need no extraction
* sky130_fd_sc_hd__dfrtp_1 reduced by fewer-nodes
* written by fewer-nodes reduce from build/extracted/sky130_fd_sc_hd__dfrtp_1.spice, f_max 1e+11 Hz

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_805_47.t0 a_761_289.t4 a_639_47.t0 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1401 ps=1.1 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.66652 sb=3.09961
X1 a_1217_47.t1 a_27_47.t2 a_1108_47.t1 VNB.t6 sky130_fd_pr__special_nfet_01v8 ad=0.0669 pd=0.75 as=0.0711 ps=0.755 w=0.36 l=0.15 nrd=0 nrs=0 sa=4.37 sb=1.94
X2 a_1283_21.t0 a_1108_47.t4 a_1462_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06405 ps=0.725 w=0.42 l=0.15 nrd=0 nrs=0 sa=4.20548 sb=0.26
X3 a_651_413.t0 a_27_47.t6 a_543_47.t1 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1155 pd=0.97 as=0.07245 ps=0.765 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.215 sb=1.445
X4 a_1108_47.t0 a_193_47.t2 a_761_289.t0 VNB.t3 sky130_fd_pr__special_nfet_01v8 ad=0.0711 pd=0.755 as=0.0999 ps=0.985 w=0.36 l=0.15 nrd=0 nrs=0 sa=3.825 sb=2.485
X5 VGND.t0 RESET_B.t1 a_805_47.t1 VNB.t11 sky130_fd_pr__nfet_01v8 ad=0.1346 pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.13921 sb=2.60689
X6 Q.t0 a_1283_21.t5 VPWR.t4 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3012 ps=2.66 w=1 l=0.15 nrd=0 nrs=0 sa=0.297032 sb=0.26
X7 VPWR.t3 CLK.t1 a_27_47.t0 VPB.t13 sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.68
X8 a_448_47.t2 D.t1 VPWR.t0 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.26 sb=2.4
X9 a_761_289.t2 a_543_47.t4 VGND.t7 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.0999 pd=0.985 as=0.1346 ps=1.15 w=0.64 l=0.15 nrd=0 nrs=0 sa=0.707149 sb=0.613591
X10 a_193_47.t0 a_27_47.t5 VGND.t5 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.68 sb=0.26
X11 a_1108_47.t3 a_27_47.t4 a_761_289.t3 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.12915 ps=1.185 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.755 sb=2.08
X12 a_1462_47.t1 RESET_B.t0 VGND.t6 VNB.t12 sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.12495 ps=1.015 w=0.42 l=0.15 nrd=0 nrs=0 sa=3.43768 sb=0.715
X13 a_543_47.t2 a_27_47.t3 a_448_47.t1 VNB.t5 sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.066 ps=0.745 w=0.36 l=0.15 nrd=0 nrs=0 sa=1 sb=5.31
X14 a_543_47.t0 a_193_47.t5 a_448_47.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0651 ps=0.73 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.72 sb=1.94
X15 a_448_47.t3 D.t0 VGND.t2 VNB.t10 sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.2205 ps=1.89 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.525 sb=1.63198
X16 VPWR.t5 a_1283_21.t6 a_1270_413.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.605 sb=1.23
X17 VPWR.t7 a_1108_47.t5 a_1283_21.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.0567 ps=0.69 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.565 sb=0.27
X18 a_1270_413.t1 a_193_47.t4 a_1108_47.t2 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0588 ps=0.7 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.185 sb=1.65
X19 a_193_47.t1 a_27_47.t7 VPWR.t8 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15 nrd=0 nrs=0 sa=0.68 sb=0.26
X20 a_1283_21.t2 RESET_B.t2 VPWR.t2 VPB.t12 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0819 ps=0.81 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.145 sb=0.69
X21 VPWR.t9 a_761_289.t5 a_651_413.t1 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.07035 pd=0.755 as=0.1155 ps=0.97 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.915 sb=0.745
X22 Q.t1 a_1283_21.t3 VGND.t4 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.2087 ps=2.02 w=0.65 l=0.15 nrd=0 nrs=0 sa=0.313475 sb=0.26
X23 a_639_47.t1 a_193_47.t3 a_543_47.t3 VNB.t9 sky130_fd_pr__special_nfet_01v8 ad=0.1401 pd=1.1 as=0.0594 ps=0.69 w=0.36 l=0.15 nrd=0 nrs=0 sa=1.48 sb=4.83
X24 VGND.t3 a_1283_21.t4 a_1217_47.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.12495 pd=1.015 as=0.0669 ps=0.75 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.55473 sb=1.46
X25 a_651_413.t2 RESET_B.t3 VPWR.t1 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.07035 ps=0.755 w=0.42 l=0.15 nrd=0 nrs=0 sa=2.4 sb=0.26
X26 VGND.t1 CLK.t0 a_27_47.t1 VNB.t13 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.68
X27 a_761_289.t1 a_543_47.t5 VPWR.t6 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.12915 pd=1.185 as=0.2184 ps=2.2 w=0.84 l=0.15 nrd=0 nrs=0 sa=0.26 sb=0.535518
R0 CLK CLK.t1 662.78021573822298
R1 CLK CLK.t0 474.79181728128145
R2 D D.t0 751.22988763360729
R3 D D.t1 669.23316037116626
R4 RESET_B RESET_B.t3 1084.2918132828929
R5 RESET_B RESET_B.t2 779.59797584392777
R6 RESET_B RESET_B.t0 433.64530407862856
R7 RESET_B RESET_B.t1 351.00773228761381
R8 VGND VGND.t2 464.7513028137987
R9 VGND VGND.t5 512.97839027400175
R10 VGND VGND.t1 512.97839027400175
R11 VGND VGND.n19 64.46449372308011
R12 VGND VGND.n4 1.2441894945073364
R13 VPB VPB.t13 192.369
R14 VPWR VPWR.t0 1561.412582393913
R15 VPWR VPWR.t8 1524.5327356111027
R16 VPWR VPWR.t3 1524.5327356111027
R17 VPWR VPWR.n4 1374.0900731412694
R18 VPWR VPWR.n27 0.86274074378789245
R19 Q Q.t0 357.72896026988553
R20 Q Q.t1 218.39390665015827
R21 VGND.t2 VGND.t5 400329.96924757637
R22 VGND.t2 VGND.t1 400329.96924757637
R23 VGND.t2 VGND.n19 50583.891067786593
R24 VGND.t2 VGND.n4 985.10181776167838
R25 VGND.t4 VGND.t6 282824.78432024486
R26 VGND.t4 VGND.t3 197976.78338025918
R27 VGND.t4 VGND.n16 67609.659135030772
R28 VGND.t4 VGND.n4 234.93403522248204
R29 VGND.t6 VGND.t3 202.25898199746285
R30 VGND.t6 VGND.n16 144752.87181579354
R31 VGND.t6 VGND.n4 631.15364384348527
R32 VGND.t0 VGND.t7 155.3692634755358
R33 VGND.t0 VGND.n16 639.08270643629965
R34 VGND.t0 VGND.n19 2683.6076843688252
R35 VGND.t3 VGND.n16 101326.72076820685
R36 VGND.t3 VGND.n4 441.80628839577486
R37 VGND.t7 VGND.n16 531.39556518944937
R38 VGND.t7 VGND.n19 2231.4126291008674
R39 VGND.t5 VGND.t1 84.379827387891652
R40 VGND.t5 VGND.n19 194414.35133208497
R41 VGND.t5 VGND.n4 3756.291799063436
R42 VGND.t1 VGND.n19 194414.35133208497
R43 VGND.t1 VGND.n4 3756.291799063436
R44 VGND.n16 VGND.n19 9.8531711012442127
R45 VGND.n16 VGND.n4 7.6286926465400198
R46 VGND.n19 VGND.n4 8.7849178846622475
R47 VPWR.t6 VPWR.t7 1625465.3745430547
R48 VPWR.t6 VPWR.n14 12608.544075090043
R49 VPWR.t6 VPWR.t4 789612.53186017519
R50 VPWR.t6 VPWR.n4 75826.836506515188
R51 VPWR.t6 VPWR.n24 8514.7525395651119
R52 VPWR.t6 VPWR.n27 980.73886533430709
R53 VPWR.t0 VPWR.t8 6408735.0996206896
R54 VPWR.t0 VPWR.t3 6408735.0996206896
R55 VPWR.t0 VPWR.n4 497280.5111775173
R56 VPWR.t0 VPWR.n27 1188.488802686956
R57 VPWR.t7 VPWR.n14 3274.5077659982749
R58 VPWR.t7 VPWR.t4 117108.53053050616
R59 VPWR.t7 VPWR.n4 69380.745192662682
R60 VPWR.t7 VPWR.n24 24679.316992719509
R61 VPWR.t7 VPWR.n27 897.36558257252614
R62 VPWR.n14 VPWR.t4 2291.2025023182787
R63 VPWR.n14 VPWR.t5 1865.8167929184051
R64 VPWR.n14 VPWR.t2 987.7856362408869
R65 VPWR.n14 VPWR.n4 549.78777128823288
R66 VPWR.n14 VPWR.n24 194.91325001898679
R67 VPWR.n14 VPWR.n27 7.1109156049464133
R68 VPWR.t4 VPWR.n4 33703.520685160533
R69 VPWR.t4 VPWR.n24 11988.626937488127
R70 VPWR.t4 VPWR.n27 435.91891944081829
R71 VPWR.t5 VPWR.t2 195.4598331717558
R72 VPWR.t9 VPWR.t1 166.96677865774345
R73 VPWR.t9 VPWR.n4 4140.6638131719719
R74 VPWR.t9 VPWR.n24 2588.0463404055572
R75 VPWR.t1 VPWR.n4 2794.9546947158542
R76 VPWR.t1 VPWR.n24 1746.9354179994314
R77 VPWR.t8 VPWR.t3 85.940052685824497
R78 VPWR.t8 VPWR.n4 10548842.514249291
R79 VPWR.t8 VPWR.n27 7344.7593196559119
R80 VPWR.t3 VPWR.n4 10548842.514249291
R81 VPWR.t3 VPWR.n27 7344.7593196559119
R82 VPWR.n4 VPWR.n24 9.6756211198080333
R83 VPWR.n4 VPWR.n27 7.9567295566870024
R84 VPWR.n24 VPWR.n27 8.2468301655321614
R85 RESET_B.t3 RESET_B.t1 868.04736004950405
R86 RESET_B.t2 RESET_B.t0 976.09950230283346
R87 D.t0 D.t1 1134.9685783101297
R88 CLK.t1 CLK.t0 909.99098103673327
R89 VPB.t6 VPB.t10 790.18799999999999
R90 VPB.t6 VPB.t13 248.59900000000002
R91 VPB.t10 VPB.t0 272.274
R92 VPB.t4 VPB.t1 636.29300000000001
R93 VPB.t4 VPB.t12 248.59900000000002
R94 VPB.t11 VPB.t3 583.02300000000002
R95 VPB.t11 VPB.t7 287.072
R96 VPB.t3 VPB.t9 292.99099999999999
R97 VPB.t5 VPB.t7 414.32999999999998
R98 VPB.t5 VPB.t0 292.99099999999999
R99 VPB.t2 VPB.t12 319.62700000000001
R100 VPB.t2 VPB.t8 248.59900000000002
R101 VPB.t9 VPB.t8 254.518
R102 VNB.t4 VNB.t10 3631.0700000000006
R103 VNB.t4 VNB.t13 1196.1199999999999
R104 VNB.t10 VNB.t5 1352.75
R105 VNB.t0 VNB.t2 2961.8099999999999
R106 VNB.t0 VNB.t12 1295.79
R107 VNB.t9 VNB.t7 2363.75
R108 VNB.t9 VNB.t5 1366.99
R109 VNB.t7 VNB.t11 1025.24
R110 VNB.t1 VNB.t12 2121.6799999999998
R111 VNB.t1 VNB.t6 1366.99
R112 VNB.t11 VNB.t8 1879.6099999999999
R113 VNB.t8 VNB.t3 1409.71
R114 VNB.t3 VNB.t6 1552.0999999999999
R115 a_1462_47.t0 a_1462_47.t1 87.1434
R116 a_1217_47.t1 a_1217_47.t0 94.726799999999997
R117 a_805_47.t0 a_805_47.t1 60.000500000000009
R118 a_639_47.t1 a_639_47.t0 198.571
R119 a_1270_413.t0 a_1270_413.t1 126.64400000000002
R120 a_651_413.t0 a_651_413.t1 267.25972782643731
R121 a_651_413.t0 a_651_413.t2 5604.2666408067207
R122 a_651_413.t1 a_651_413.t2 1823.086033251132
R123 a_448_47.t3 a_448_47.t1 95.018147856192428
R124 a_448_47.t3 a_448_47.t2 2556.0321481618494
R125 a_448_47.t3 a_448_47.t0 3313.3691762769381
R126 a_448_47.t1 a_448_47.t2 5445.6998017026017
R127 a_448_47.t1 a_448_47.t0 7059.2280614290239
R128 a_448_47.t2 a_448_47.t0 150.89861897526274
R129 a_1108_47.t0 a_1108_47.t1 146.04722975882743
R130 a_1108_47.t0 a_1108_47.n2 710.96755444709709
R131 a_1108_47.t1 a_1108_47.n2 626.32950298355047
R132 a_1108_47.n2 a_1108_47.t4 1066.1980096520665
R133 a_1108_47.n2 a_1108_47.t5 505.86104838955885
R134 a_1108_47.n2 a_1108_47.t3 1389.099991937386
R135 a_1108_47.n2 a_1108_47.t2 1293.3002037784286
R136 a_1108_47.t4 a_1108_47.t5 824.65988005474674
R137 a_1108_47.t3 a_1108_47.t2 138.0956691929546
R138 a_1283_21.t0 a_1283_21.n3 283.9699940020156
R139 a_1283_21.t0 a_1283_21.t6 9028.6575715579565
R140 a_1283_21.t0 a_1283_21.t4 4057.2968278350891
R141 a_1283_21.n3 a_1283_21.t2 1679.0638999999999
R142 a_1283_21.n3 a_1283_21.t1 1679.0638999999999
R143 a_1283_21.n3 a_1283_21.t3 445.40820356007367
R144 a_1283_21.n3 a_1283_21.t5 638.54513328615371
R145 a_1283_21.n3 a_1283_21.t6 1523.2586036220275
R146 a_1283_21.n3 a_1283_21.t4 684.52172999863853
R147 a_1283_21.t2 a_1283_21.t1 131.60704663171472
R148 a_1283_21.t3 a_1283_21.t5 648.57290695719439
R149 a_1283_21.t6 a_1283_21.t4 804.21044866959176
R150 a_543_47.t2 a_543_47.t3 120.30005426619297
R151 a_543_47.t2 a_543_47.n3 759.25065304274449
R152 a_543_47.t3 a_543_47.n3 525.63686452027332
R153 a_543_47.n3 a_543_47.t4 551.0117916531359
R154 a_543_47.n3 a_543_47.t5 1086.273950172199
R155 a_543_47.n3 a_543_47.t0 1200.5298753283487
R156 a_543_47.n3 a_543_47.t1 1757.914306094367
R157 a_543_47.t4 a_543_47.t5 722.47958457389825
R158 a_543_47.t0 a_543_47.t1 171.18612672155507
R159 a_761_289.t2 a_761_289.t0 103.09334060728513
R160 a_761_289.t2 a_761_289.n2 423.77399114469677
R161 a_761_289.t0 a_761_289.n2 839.2579417680588
R162 a_761_289.n2 a_761_289.t4 1051.0627932305845
R163 a_761_289.n2 a_761_289.t5 568.92843985062223
R164 a_761_289.n2 a_761_289.t1 986.17888885372997
R165 a_761_289.n2 a_761_289.t3 2141.4000586030961
R166 a_761_289.t4 a_761_289.t5 809.64449247315315
R167 a_761_289.t1 a_761_289.t3 135.81392214600407
R168 a_193_47.t0 a_193_47.n2 346.44823819380264
R169 a_193_47.t0 a_193_47.t1 11775.364048416845
R170 a_193_47.n2 a_193_47.t4 337.24688756987251
R171 a_193_47.n2 a_193_47.t2 387.63594124959542
R172 a_193_47.n2 a_193_47.t5 327.84740339151989
R173 a_193_47.n2 a_193_47.t3 354.06165589881891
R174 a_193_47.n2 a_193_47.t1 393.27073815124561
R175 a_193_47.t4 a_193_47.t2 7020.1858776586323
R176 a_193_47.t5 a_193_47.t3 11798.946220203263
R177 a_27_47.t1 a_27_47.n1 347.49464168358315
R178 a_27_47.t1 a_27_47.n4 1503.4864078527651
R179 a_27_47.n1 a_27_47.t0 421.02100000000002
R180 a_27_47.n1 a_27_47.n4 13.439324854526568
R181 a_27_47.n1 a_27_47.t5 511.41074463565792
R182 a_27_47.n1 a_27_47.t7 590.75566396284898
R183 a_27_47.n4 a_27_47.t2 466.2233551085298
R184 a_27_47.n4 a_27_47.t4 786.85372787617314
R185 a_27_47.n4 a_27_47.t3 358.47150989603972
R186 a_27_47.n4 a_27_47.t6 1338.7082076900849
R187 a_27_47.t2 a_27_47.t4 939.41271202060773
R188 a_27_47.t3 a_27_47.t6 1112.308910251156
R189 a_27_47.t5 a_27_47.t7 885.45723617105261
R190 VNB.t13 VNB 925.56699999999989
C0 CLK VNB 2.6963030678021175e-16
C1 D VNB 3.7080803965023048e-16
C2 RESET_B VNB 1.0356566469940043e-15
C3 VGND VNB 1.0954297817728033e-15
C4 VPB VNB 1.5747037650389242e-15
C5 VPWR VNB 8.7422176630437353e-16
C6 Q VNB 1.0666332249455668e-16
C7 Q.t0 VNB 2.6896921425808361e-17
C8 Q.t1 VNB 1.9369756079634997e-17
C9 VGND.t2 VNB 2.8477804338119986e-17
C10 VGND.t4 VNB 3.3331340594230767e-17
C11 VGND.t6 VNB 1.9357839873730063e-17
C12 VGND.t0 VNB 1.6189763039222831e-17
C13 VGND.t3 VNB 1.9266117177726176e-17
C14 VGND.t7 VNB 2.475076077389802e-17
C15 VGND.t5 VNB 9.5947187455359563e-18
C16 VGND.t1 VNB 9.5947187455359563e-18
C17 VGND.n16 VNB 3.9383018361176244e-17
C18 VGND.n19 VNB 2.0918038628776412e-17
C19 VGND.n4 VNB 6.9531609794924439e-16
C20 VPWR.t6 VNB 3.7310690914148295e-17
C21 VPWR.t0 VNB 1.9397450616864158e-17
C22 VPWR.t7 VNB 2.0589477589839752e-17
C23 VPWR.n14 VNB 1.2268465060919017e-16
C24 VPWR.t4 VNB 5.6754430340182203e-17
C25 VPWR.t5 VNB 1.4717965408344324e-17
C26 VPWR.t9 VNB 1.2723902242392128e-17
C27 VPWR.t1 VNB 1.2691509151772186e-17
C28 VPWR.t2 VNB 1.4573004421056969e-17
C29 VPWR.t8 VNB 1.6025606510464498e-17
C30 VPWR.t3 VNB 1.6025606510464498e-17
C31 VPWR.n4 VNB 3.4092267010246025e-17
C32 VPWR.n24 VNB 5.7348059916306691e-17
C33 VPWR.n27 VNB 8.4249361245435508e-16
C34 RESET_B.t3 VNB 8.9911509960389102e-17
C35 RESET_B.t2 VNB 8.5479751801906878e-17
C36 RESET_B.t0 VNB 8.1751915876784221e-17
C37 RESET_B.t1 VNB 8.9390175366915763e-17
C38 D.t0 VNB 1.3147251213782509e-16
C39 D.t1 VNB 1.3152944821194454e-16
C40 CLK.t1 VNB 6.9607960979892407e-17
C41 CLK.t0 VNB 6.1661732239895867e-17
C42 VPB.t6 VNB 1.1582504788865296e-16
C43 VPB.t10 VNB 1.1845855060155697e-16
C44 VPB.t4 VNB 9.866638735550836e-17
C45 VPB.t1 VNB 1.5805923425336163e-16
C46 VPB.t11 VNB 9.7014314225053082e-17
C47 VPB.t3 VNB 9.7668600613352196e-17
C48 VPB.t5 VNB 7.8866045529606043e-17
C49 VPB.t7 VNB 7.8203580561453164e-17
C50 VPB.t2 VNB 6.3359458126916717e-17
C51 VPB.t12 VNB 6.3359458126916717e-17
C52 VPB.t9 VNB 6.1044920028308561e-17
C53 VPB.t0 VNB 6.3024136352913432e-17
C54 VPB.t8 VNB 5.609687921679642e-17
C55 VPB.t13 VNB 4.9169622080679402e-17
C56 a_1462_47.t0 VNB 6.8500000000000005e-18
C57 a_1462_47.t1 VNB 6.8500000000000005e-18
C58 a_1217_47.t1 VNB 4.7100000000000004e-18
C59 a_1217_47.t0 VNB 5.3200000000000002e-18
C60 a_805_47.t0 VNB 5.9100000000000009e-18
C61 a_805_47.t1 VNB 5.9100000000000009e-18
C62 a_639_47.t1 VNB 1.3500000000000001e-17
C63 a_639_47.t0 VNB 1.4489999999999999e-17
C64 a_1270_413.t0 VNB 3.9e-18
C65 a_1270_413.t1 VNB 3.9e-18
C66 a_651_413.t0 VNB 8.5157773150809994e-17
C67 a_651_413.t1 VNB 1.2796467903949374e-16
C68 a_651_413.t2 VNB 1.435275478096963e-16
C69 a_448_47.t3 VNB 2.0975022962646237e-16
C70 a_448_47.t1 VNB 1.1873673141450418e-16
C71 a_448_47.t2 VNB 1.0077729847114327e-16
C72 a_448_47.t0 VNB 8.8015740487890207e-17
C73 a_1108_47.t0 VNB 8.563220149730821e-17
C74 a_1108_47.t1 VNB 9.0177535025302325e-17
C75 a_1108_47.n2 VNB 7.1352751937276578e-16
C76 a_1108_47.t4 VNB 1.0626753123935346e-16
C77 a_1108_47.t5 VNB 1.1195085443963011e-16
C78 a_1108_47.t3 VNB 4.8920139352724634e-17
C79 a_1108_47.t2 VNB 4.936421907291551e-17
C80 a_1283_21.t0 VNB 1.0443629013420714e-16
C81 a_1283_21.n3 VNB 6.3018431680196038e-16
C82 a_1283_21.t2 VNB 5.2832461480471359e-17
C83 a_1283_21.t1 VNB 5.2832461480471359e-17
C84 a_1283_21.t3 VNB 8.0932887792162242e-17
C85 a_1283_21.t5 VNB 9.5354490284376422e-17
C86 a_1283_21.t6 VNB 1.1005276116534459e-16
C87 a_1283_21.t4 VNB 1.3959433086100657e-16
C88 a_543_47.t2 VNB 5.4802361298846678e-17
C89 a_543_47.t3 VNB 6.0264375298178532e-17
C90 a_543_47.n3 VNB 6.3714090392543416e-16
C91 a_543_47.t4 VNB 1.419125900436032e-16
C92 a_543_47.t5 VNB 1.3947187763228663e-16
C93 a_543_47.t0 VNB 6.4807687951646297e-17
C94 a_543_47.t1 VNB 6.0700203850004593e-17
C95 a_761_289.t2 VNB 1.0977123609140324e-16
C96 a_761_289.t0 VNB 5.7945999605775246e-17
C97 a_761_289.n2 VNB 4.9811818280226421e-16
C98 a_761_289.t4 VNB 1.0868556483344625e-16
C99 a_761_289.t5 VNB 1.16414265616015e-16
C100 a_761_289.t1 VNB 1.2912758562079442e-16
C101 a_761_289.t3 VNB 6.048716543030165e-17
C102 a_193_47.t0 VNB 1.3637021910413802e-16
C103 a_193_47.n2 VNB 1.7203207016678365e-15
C104 a_193_47.t4 VNB 1.1434417349727301e-16
C105 a_193_47.t2 VNB 1.6074903598392202e-16
C106 a_193_47.t5 VNB 1.0697289262767837e-16
C107 a_193_47.t3 VNB 1.1839528203395545e-16
C108 a_193_47.t1 VNB 1.3867769508519667e-16
C109 a_27_47.t1 VNB 1.0640753806003709e-16
C110 a_27_47.n1 VNB 5.4929786931743333e-16
C111 a_27_47.t0 VNB 1.4710000000000001e-16
C112 a_27_47.n4 VNB 1.1836634631929652e-15
C113 a_27_47.t2 VNB 1.112620154504197e-16
C114 a_27_47.t4 VNB 1.1442570623181548e-16
C115 a_27_47.t3 VNB 1.2838857558233928e-16
C116 a_27_47.t6 VNB 1.3900416013353022e-16
C117 a_27_47.t5 VNB 9.885808832713596e-17
C118 a_27_47.t7 VNB 1.1203258370432406e-16
C119 CLK VGND 1.721e-17
C120 CLK VPB 6.9340000000000009e-17
C121 CLK VPWR 1.7409999999999999e-17
C122 D VGND 5.2540000000000005e-17
C123 D VPB 1.3812000000000001e-16
C124 D VPWR 8.2540000000000006e-17
C125 RESET_B VGND 2.9286000000000004e-16
C126 RESET_B VPB 1.3848000000000001e-16
C127 RESET_B VPWR 6.9209999999999995e-17
C128 VGND VPB 1.091e-17
C129 VGND VPWR 5.0260000000000002e-17
C130 VGND Q 6.3200000000000009e-17
C131 VPB VPWR 2.4872000000000003e-16
C132 VPB Q 1.211e-17
C133 VPWR Q 1.0049000000000001e-16
.ends
