* coupled_wires_3: 3 parallel met1 wires at minimum spacing, 100 segments of 2 um each, all driven from the same end
* f_max = 1.5e10 Hz
* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.
* driver edge: 20 ps, 20 to 80 percent
* net track1 drive1 sink1
* net track2 drive2 sink2
* net track3 drive3 sink3
* pin drive1 u_drv1/Y O
* pin sink1 u_sink1/A I
* pin drive2 u_drv2/Y O
* pin sink2 u_sink2/A I
* pin drive3 u_drv3/Y O
* pin sink3 u_sink3/A I
* written by tests/cases/interconnect.py, not edited by hand

.subckt coupled_wires_3 drive1 sink1 drive2 sink2 drive3 sink3
R1 drive1 t1_1 1.78571
R2 t1_1 t1_2 1.78571
R3 t1_2 t1_3 1.78571
R4 t1_3 t1_4 1.78571
R5 t1_4 t1_5 1.78571
R6 t1_5 t1_6 1.78571
R7 t1_6 t1_7 1.78571
R8 t1_7 t1_8 1.78571
R9 t1_8 t1_9 1.78571
R10 t1_9 t1_10 1.78571
R11 t1_10 t1_11 1.78571
R12 t1_11 t1_12 1.78571
R13 t1_12 t1_13 1.78571
R14 t1_13 t1_14 1.78571
R15 t1_14 t1_15 1.78571
R16 t1_15 t1_16 1.78571
R17 t1_16 t1_17 1.78571
R18 t1_17 t1_18 1.78571
R19 t1_18 t1_19 1.78571
R20 t1_19 t1_20 1.78571
R21 t1_20 t1_21 1.78571
R22 t1_21 t1_22 1.78571
R23 t1_22 t1_23 1.78571
R24 t1_23 t1_24 1.78571
R25 t1_24 t1_25 1.78571
R26 t1_25 t1_26 1.78571
R27 t1_26 t1_27 1.78571
R28 t1_27 t1_28 1.78571
R29 t1_28 t1_29 1.78571
R30 t1_29 t1_30 1.78571
R31 t1_30 t1_31 1.78571
R32 t1_31 t1_32 1.78571
R33 t1_32 t1_33 1.78571
R34 t1_33 t1_34 1.78571
R35 t1_34 t1_35 1.78571
R36 t1_35 t1_36 1.78571
R37 t1_36 t1_37 1.78571
R38 t1_37 t1_38 1.78571
R39 t1_38 t1_39 1.78571
R40 t1_39 t1_40 1.78571
R41 t1_40 t1_41 1.78571
R42 t1_41 t1_42 1.78571
R43 t1_42 t1_43 1.78571
R44 t1_43 t1_44 1.78571
R45 t1_44 t1_45 1.78571
R46 t1_45 t1_46 1.78571
R47 t1_46 t1_47 1.78571
R48 t1_47 t1_48 1.78571
R49 t1_48 t1_49 1.78571
R50 t1_49 t1_50 1.78571
R51 t1_50 t1_51 1.78571
R52 t1_51 t1_52 1.78571
R53 t1_52 t1_53 1.78571
R54 t1_53 t1_54 1.78571
R55 t1_54 t1_55 1.78571
R56 t1_55 t1_56 1.78571
R57 t1_56 t1_57 1.78571
R58 t1_57 t1_58 1.78571
R59 t1_58 t1_59 1.78571
R60 t1_59 t1_60 1.78571
R61 t1_60 t1_61 1.78571
R62 t1_61 t1_62 1.78571
R63 t1_62 t1_63 1.78571
R64 t1_63 t1_64 1.78571
R65 t1_64 t1_65 1.78571
R66 t1_65 t1_66 1.78571
R67 t1_66 t1_67 1.78571
R68 t1_67 t1_68 1.78571
R69 t1_68 t1_69 1.78571
R70 t1_69 t1_70 1.78571
R71 t1_70 t1_71 1.78571
R72 t1_71 t1_72 1.78571
R73 t1_72 t1_73 1.78571
R74 t1_73 t1_74 1.78571
R75 t1_74 t1_75 1.78571
R76 t1_75 t1_76 1.78571
R77 t1_76 t1_77 1.78571
R78 t1_77 t1_78 1.78571
R79 t1_78 t1_79 1.78571
R80 t1_79 t1_80 1.78571
R81 t1_80 t1_81 1.78571
R82 t1_81 t1_82 1.78571
R83 t1_82 t1_83 1.78571
R84 t1_83 t1_84 1.78571
R85 t1_84 t1_85 1.78571
R86 t1_85 t1_86 1.78571
R87 t1_86 t1_87 1.78571
R88 t1_87 t1_88 1.78571
R89 t1_88 t1_89 1.78571
R90 t1_89 t1_90 1.78571
R91 t1_90 t1_91 1.78571
R92 t1_91 t1_92 1.78571
R93 t1_92 t1_93 1.78571
R94 t1_93 t1_94 1.78571
R95 t1_94 t1_95 1.78571
R96 t1_95 t1_96 1.78571
R97 t1_96 t1_97 1.78571
R98 t1_97 t1_98 1.78571
R99 t1_98 t1_99 1.78571
R100 t1_99 sink1 1.78571
R101 drive2 t2_1 1.78571
R102 t2_1 t2_2 1.78571
R103 t2_2 t2_3 1.78571
R104 t2_3 t2_4 1.78571
R105 t2_4 t2_5 1.78571
R106 t2_5 t2_6 1.78571
R107 t2_6 t2_7 1.78571
R108 t2_7 t2_8 1.78571
R109 t2_8 t2_9 1.78571
R110 t2_9 t2_10 1.78571
R111 t2_10 t2_11 1.78571
R112 t2_11 t2_12 1.78571
R113 t2_12 t2_13 1.78571
R114 t2_13 t2_14 1.78571
R115 t2_14 t2_15 1.78571
R116 t2_15 t2_16 1.78571
R117 t2_16 t2_17 1.78571
R118 t2_17 t2_18 1.78571
R119 t2_18 t2_19 1.78571
R120 t2_19 t2_20 1.78571
R121 t2_20 t2_21 1.78571
R122 t2_21 t2_22 1.78571
R123 t2_22 t2_23 1.78571
R124 t2_23 t2_24 1.78571
R125 t2_24 t2_25 1.78571
R126 t2_25 t2_26 1.78571
R127 t2_26 t2_27 1.78571
R128 t2_27 t2_28 1.78571
R129 t2_28 t2_29 1.78571
R130 t2_29 t2_30 1.78571
R131 t2_30 t2_31 1.78571
R132 t2_31 t2_32 1.78571
R133 t2_32 t2_33 1.78571
R134 t2_33 t2_34 1.78571
R135 t2_34 t2_35 1.78571
R136 t2_35 t2_36 1.78571
R137 t2_36 t2_37 1.78571
R138 t2_37 t2_38 1.78571
R139 t2_38 t2_39 1.78571
R140 t2_39 t2_40 1.78571
R141 t2_40 t2_41 1.78571
R142 t2_41 t2_42 1.78571
R143 t2_42 t2_43 1.78571
R144 t2_43 t2_44 1.78571
R145 t2_44 t2_45 1.78571
R146 t2_45 t2_46 1.78571
R147 t2_46 t2_47 1.78571
R148 t2_47 t2_48 1.78571
R149 t2_48 t2_49 1.78571
R150 t2_49 t2_50 1.78571
R151 t2_50 t2_51 1.78571
R152 t2_51 t2_52 1.78571
R153 t2_52 t2_53 1.78571
R154 t2_53 t2_54 1.78571
R155 t2_54 t2_55 1.78571
R156 t2_55 t2_56 1.78571
R157 t2_56 t2_57 1.78571
R158 t2_57 t2_58 1.78571
R159 t2_58 t2_59 1.78571
R160 t2_59 t2_60 1.78571
R161 t2_60 t2_61 1.78571
R162 t2_61 t2_62 1.78571
R163 t2_62 t2_63 1.78571
R164 t2_63 t2_64 1.78571
R165 t2_64 t2_65 1.78571
R166 t2_65 t2_66 1.78571
R167 t2_66 t2_67 1.78571
R168 t2_67 t2_68 1.78571
R169 t2_68 t2_69 1.78571
R170 t2_69 t2_70 1.78571
R171 t2_70 t2_71 1.78571
R172 t2_71 t2_72 1.78571
R173 t2_72 t2_73 1.78571
R174 t2_73 t2_74 1.78571
R175 t2_74 t2_75 1.78571
R176 t2_75 t2_76 1.78571
R177 t2_76 t2_77 1.78571
R178 t2_77 t2_78 1.78571
R179 t2_78 t2_79 1.78571
R180 t2_79 t2_80 1.78571
R181 t2_80 t2_81 1.78571
R182 t2_81 t2_82 1.78571
R183 t2_82 t2_83 1.78571
R184 t2_83 t2_84 1.78571
R185 t2_84 t2_85 1.78571
R186 t2_85 t2_86 1.78571
R187 t2_86 t2_87 1.78571
R188 t2_87 t2_88 1.78571
R189 t2_88 t2_89 1.78571
R190 t2_89 t2_90 1.78571
R191 t2_90 t2_91 1.78571
R192 t2_91 t2_92 1.78571
R193 t2_92 t2_93 1.78571
R194 t2_93 t2_94 1.78571
R195 t2_94 t2_95 1.78571
R196 t2_95 t2_96 1.78571
R197 t2_96 t2_97 1.78571
R198 t2_97 t2_98 1.78571
R199 t2_98 t2_99 1.78571
R200 t2_99 sink2 1.78571
R201 drive3 t3_1 1.78571
R202 t3_1 t3_2 1.78571
R203 t3_2 t3_3 1.78571
R204 t3_3 t3_4 1.78571
R205 t3_4 t3_5 1.78571
R206 t3_5 t3_6 1.78571
R207 t3_6 t3_7 1.78571
R208 t3_7 t3_8 1.78571
R209 t3_8 t3_9 1.78571
R210 t3_9 t3_10 1.78571
R211 t3_10 t3_11 1.78571
R212 t3_11 t3_12 1.78571
R213 t3_12 t3_13 1.78571
R214 t3_13 t3_14 1.78571
R215 t3_14 t3_15 1.78571
R216 t3_15 t3_16 1.78571
R217 t3_16 t3_17 1.78571
R218 t3_17 t3_18 1.78571
R219 t3_18 t3_19 1.78571
R220 t3_19 t3_20 1.78571
R221 t3_20 t3_21 1.78571
R222 t3_21 t3_22 1.78571
R223 t3_22 t3_23 1.78571
R224 t3_23 t3_24 1.78571
R225 t3_24 t3_25 1.78571
R226 t3_25 t3_26 1.78571
R227 t3_26 t3_27 1.78571
R228 t3_27 t3_28 1.78571
R229 t3_28 t3_29 1.78571
R230 t3_29 t3_30 1.78571
R231 t3_30 t3_31 1.78571
R232 t3_31 t3_32 1.78571
R233 t3_32 t3_33 1.78571
R234 t3_33 t3_34 1.78571
R235 t3_34 t3_35 1.78571
R236 t3_35 t3_36 1.78571
R237 t3_36 t3_37 1.78571
R238 t3_37 t3_38 1.78571
R239 t3_38 t3_39 1.78571
R240 t3_39 t3_40 1.78571
R241 t3_40 t3_41 1.78571
R242 t3_41 t3_42 1.78571
R243 t3_42 t3_43 1.78571
R244 t3_43 t3_44 1.78571
R245 t3_44 t3_45 1.78571
R246 t3_45 t3_46 1.78571
R247 t3_46 t3_47 1.78571
R248 t3_47 t3_48 1.78571
R249 t3_48 t3_49 1.78571
R250 t3_49 t3_50 1.78571
R251 t3_50 t3_51 1.78571
R252 t3_51 t3_52 1.78571
R253 t3_52 t3_53 1.78571
R254 t3_53 t3_54 1.78571
R255 t3_54 t3_55 1.78571
R256 t3_55 t3_56 1.78571
R257 t3_56 t3_57 1.78571
R258 t3_57 t3_58 1.78571
R259 t3_58 t3_59 1.78571
R260 t3_59 t3_60 1.78571
R261 t3_60 t3_61 1.78571
R262 t3_61 t3_62 1.78571
R263 t3_62 t3_63 1.78571
R264 t3_63 t3_64 1.78571
R265 t3_64 t3_65 1.78571
R266 t3_65 t3_66 1.78571
R267 t3_66 t3_67 1.78571
R268 t3_67 t3_68 1.78571
R269 t3_68 t3_69 1.78571
R270 t3_69 t3_70 1.78571
R271 t3_70 t3_71 1.78571
R272 t3_71 t3_72 1.78571
R273 t3_72 t3_73 1.78571
R274 t3_73 t3_74 1.78571
R275 t3_74 t3_75 1.78571
R276 t3_75 t3_76 1.78571
R277 t3_76 t3_77 1.78571
R278 t3_77 t3_78 1.78571
R279 t3_78 t3_79 1.78571
R280 t3_79 t3_80 1.78571
R281 t3_80 t3_81 1.78571
R282 t3_81 t3_82 1.78571
R283 t3_82 t3_83 1.78571
R284 t3_83 t3_84 1.78571
R285 t3_84 t3_85 1.78571
R286 t3_85 t3_86 1.78571
R287 t3_86 t3_87 1.78571
R288 t3_87 t3_88 1.78571
R289 t3_88 t3_89 1.78571
R290 t3_89 t3_90 1.78571
R291 t3_90 t3_91 1.78571
R292 t3_91 t3_92 1.78571
R293 t3_92 t3_93 1.78571
R294 t3_93 t3_94 1.78571
R295 t3_94 t3_95 1.78571
R296 t3_95 t3_96 1.78571
R297 t3_96 t3_97 1.78571
R298 t3_97 t3_98 1.78571
R299 t3_98 t3_99 1.78571
R300 t3_99 sink3 1.78571
C1 drive1 0 1.5e-16
C2 t1_1 0 3e-16
C3 t1_2 0 3e-16
C4 t1_3 0 3e-16
C5 t1_4 0 3e-16
C6 t1_5 0 3e-16
C7 t1_6 0 3e-16
C8 t1_7 0 3e-16
C9 t1_8 0 3e-16
C10 t1_9 0 3e-16
C11 t1_10 0 3e-16
C12 t1_11 0 3e-16
C13 t1_12 0 3e-16
C14 t1_13 0 3e-16
C15 t1_14 0 3e-16
C16 t1_15 0 3e-16
C17 t1_16 0 3e-16
C18 t1_17 0 3e-16
C19 t1_18 0 3e-16
C20 t1_19 0 3e-16
C21 t1_20 0 3e-16
C22 t1_21 0 3e-16
C23 t1_22 0 3e-16
C24 t1_23 0 3e-16
C25 t1_24 0 3e-16
C26 t1_25 0 3e-16
C27 t1_26 0 3e-16
C28 t1_27 0 3e-16
C29 t1_28 0 3e-16
C30 t1_29 0 3e-16
C31 t1_30 0 3e-16
C32 t1_31 0 3e-16
C33 t1_32 0 3e-16
C34 t1_33 0 3e-16
C35 t1_34 0 3e-16
C36 t1_35 0 3e-16
C37 t1_36 0 3e-16
C38 t1_37 0 3e-16
C39 t1_38 0 3e-16
C40 t1_39 0 3e-16
C41 t1_40 0 3e-16
C42 t1_41 0 3e-16
C43 t1_42 0 3e-16
C44 t1_43 0 3e-16
C45 t1_44 0 3e-16
C46 t1_45 0 3e-16
C47 t1_46 0 3e-16
C48 t1_47 0 3e-16
C49 t1_48 0 3e-16
C50 t1_49 0 3e-16
C51 t1_50 0 3e-16
C52 t1_51 0 3e-16
C53 t1_52 0 3e-16
C54 t1_53 0 3e-16
C55 t1_54 0 3e-16
C56 t1_55 0 3e-16
C57 t1_56 0 3e-16
C58 t1_57 0 3e-16
C59 t1_58 0 3e-16
C60 t1_59 0 3e-16
C61 t1_60 0 3e-16
C62 t1_61 0 3e-16
C63 t1_62 0 3e-16
C64 t1_63 0 3e-16
C65 t1_64 0 3e-16
C66 t1_65 0 3e-16
C67 t1_66 0 3e-16
C68 t1_67 0 3e-16
C69 t1_68 0 3e-16
C70 t1_69 0 3e-16
C71 t1_70 0 3e-16
C72 t1_71 0 3e-16
C73 t1_72 0 3e-16
C74 t1_73 0 3e-16
C75 t1_74 0 3e-16
C76 t1_75 0 3e-16
C77 t1_76 0 3e-16
C78 t1_77 0 3e-16
C79 t1_78 0 3e-16
C80 t1_79 0 3e-16
C81 t1_80 0 3e-16
C82 t1_81 0 3e-16
C83 t1_82 0 3e-16
C84 t1_83 0 3e-16
C85 t1_84 0 3e-16
C86 t1_85 0 3e-16
C87 t1_86 0 3e-16
C88 t1_87 0 3e-16
C89 t1_88 0 3e-16
C90 t1_89 0 3e-16
C91 t1_90 0 3e-16
C92 t1_91 0 3e-16
C93 t1_92 0 3e-16
C94 t1_93 0 3e-16
C95 t1_94 0 3e-16
C96 t1_95 0 3e-16
C97 t1_96 0 3e-16
C98 t1_97 0 3e-16
C99 t1_98 0 3e-16
C100 t1_99 0 3e-16
C101 sink1 0 1.5e-16
C102 drive2 0 1.5e-16
C103 t2_1 0 3e-16
C104 t2_2 0 3e-16
C105 t2_3 0 3e-16
C106 t2_4 0 3e-16
C107 t2_5 0 3e-16
C108 t2_6 0 3e-16
C109 t2_7 0 3e-16
C110 t2_8 0 3e-16
C111 t2_9 0 3e-16
C112 t2_10 0 3e-16
C113 t2_11 0 3e-16
C114 t2_12 0 3e-16
C115 t2_13 0 3e-16
C116 t2_14 0 3e-16
C117 t2_15 0 3e-16
C118 t2_16 0 3e-16
C119 t2_17 0 3e-16
C120 t2_18 0 3e-16
C121 t2_19 0 3e-16
C122 t2_20 0 3e-16
C123 t2_21 0 3e-16
C124 t2_22 0 3e-16
C125 t2_23 0 3e-16
C126 t2_24 0 3e-16
C127 t2_25 0 3e-16
C128 t2_26 0 3e-16
C129 t2_27 0 3e-16
C130 t2_28 0 3e-16
C131 t2_29 0 3e-16
C132 t2_30 0 3e-16
C133 t2_31 0 3e-16
C134 t2_32 0 3e-16
C135 t2_33 0 3e-16
C136 t2_34 0 3e-16
C137 t2_35 0 3e-16
C138 t2_36 0 3e-16
C139 t2_37 0 3e-16
C140 t2_38 0 3e-16
C141 t2_39 0 3e-16
C142 t2_40 0 3e-16
C143 t2_41 0 3e-16
C144 t2_42 0 3e-16
C145 t2_43 0 3e-16
C146 t2_44 0 3e-16
C147 t2_45 0 3e-16
C148 t2_46 0 3e-16
C149 t2_47 0 3e-16
C150 t2_48 0 3e-16
C151 t2_49 0 3e-16
C152 t2_50 0 3e-16
C153 t2_51 0 3e-16
C154 t2_52 0 3e-16
C155 t2_53 0 3e-16
C156 t2_54 0 3e-16
C157 t2_55 0 3e-16
C158 t2_56 0 3e-16
C159 t2_57 0 3e-16
C160 t2_58 0 3e-16
C161 t2_59 0 3e-16
C162 t2_60 0 3e-16
C163 t2_61 0 3e-16
C164 t2_62 0 3e-16
C165 t2_63 0 3e-16
C166 t2_64 0 3e-16
C167 t2_65 0 3e-16
C168 t2_66 0 3e-16
C169 t2_67 0 3e-16
C170 t2_68 0 3e-16
C171 t2_69 0 3e-16
C172 t2_70 0 3e-16
C173 t2_71 0 3e-16
C174 t2_72 0 3e-16
C175 t2_73 0 3e-16
C176 t2_74 0 3e-16
C177 t2_75 0 3e-16
C178 t2_76 0 3e-16
C179 t2_77 0 3e-16
C180 t2_78 0 3e-16
C181 t2_79 0 3e-16
C182 t2_80 0 3e-16
C183 t2_81 0 3e-16
C184 t2_82 0 3e-16
C185 t2_83 0 3e-16
C186 t2_84 0 3e-16
C187 t2_85 0 3e-16
C188 t2_86 0 3e-16
C189 t2_87 0 3e-16
C190 t2_88 0 3e-16
C191 t2_89 0 3e-16
C192 t2_90 0 3e-16
C193 t2_91 0 3e-16
C194 t2_92 0 3e-16
C195 t2_93 0 3e-16
C196 t2_94 0 3e-16
C197 t2_95 0 3e-16
C198 t2_96 0 3e-16
C199 t2_97 0 3e-16
C200 t2_98 0 3e-16
C201 t2_99 0 3e-16
C202 sink2 0 1.5e-16
C203 drive3 0 1.5e-16
C204 t3_1 0 3e-16
C205 t3_2 0 3e-16
C206 t3_3 0 3e-16
C207 t3_4 0 3e-16
C208 t3_5 0 3e-16
C209 t3_6 0 3e-16
C210 t3_7 0 3e-16
C211 t3_8 0 3e-16
C212 t3_9 0 3e-16
C213 t3_10 0 3e-16
C214 t3_11 0 3e-16
C215 t3_12 0 3e-16
C216 t3_13 0 3e-16
C217 t3_14 0 3e-16
C218 t3_15 0 3e-16
C219 t3_16 0 3e-16
C220 t3_17 0 3e-16
C221 t3_18 0 3e-16
C222 t3_19 0 3e-16
C223 t3_20 0 3e-16
C224 t3_21 0 3e-16
C225 t3_22 0 3e-16
C226 t3_23 0 3e-16
C227 t3_24 0 3e-16
C228 t3_25 0 3e-16
C229 t3_26 0 3e-16
C230 t3_27 0 3e-16
C231 t3_28 0 3e-16
C232 t3_29 0 3e-16
C233 t3_30 0 3e-16
C234 t3_31 0 3e-16
C235 t3_32 0 3e-16
C236 t3_33 0 3e-16
C237 t3_34 0 3e-16
C238 t3_35 0 3e-16
C239 t3_36 0 3e-16
C240 t3_37 0 3e-16
C241 t3_38 0 3e-16
C242 t3_39 0 3e-16
C243 t3_40 0 3e-16
C244 t3_41 0 3e-16
C245 t3_42 0 3e-16
C246 t3_43 0 3e-16
C247 t3_44 0 3e-16
C248 t3_45 0 3e-16
C249 t3_46 0 3e-16
C250 t3_47 0 3e-16
C251 t3_48 0 3e-16
C252 t3_49 0 3e-16
C253 t3_50 0 3e-16
C254 t3_51 0 3e-16
C255 t3_52 0 3e-16
C256 t3_53 0 3e-16
C257 t3_54 0 3e-16
C258 t3_55 0 3e-16
C259 t3_56 0 3e-16
C260 t3_57 0 3e-16
C261 t3_58 0 3e-16
C262 t3_59 0 3e-16
C263 t3_60 0 3e-16
C264 t3_61 0 3e-16
C265 t3_62 0 3e-16
C266 t3_63 0 3e-16
C267 t3_64 0 3e-16
C268 t3_65 0 3e-16
C269 t3_66 0 3e-16
C270 t3_67 0 3e-16
C271 t3_68 0 3e-16
C272 t3_69 0 3e-16
C273 t3_70 0 3e-16
C274 t3_71 0 3e-16
C275 t3_72 0 3e-16
C276 t3_73 0 3e-16
C277 t3_74 0 3e-16
C278 t3_75 0 3e-16
C279 t3_76 0 3e-16
C280 t3_77 0 3e-16
C281 t3_78 0 3e-16
C282 t3_79 0 3e-16
C283 t3_80 0 3e-16
C284 t3_81 0 3e-16
C285 t3_82 0 3e-16
C286 t3_83 0 3e-16
C287 t3_84 0 3e-16
C288 t3_85 0 3e-16
C289 t3_86 0 3e-16
C290 t3_87 0 3e-16
C291 t3_88 0 3e-16
C292 t3_89 0 3e-16
C293 t3_90 0 3e-16
C294 t3_91 0 3e-16
C295 t3_92 0 3e-16
C296 t3_93 0 3e-16
C297 t3_94 0 3e-16
C298 t3_95 0 3e-16
C299 t3_96 0 3e-16
C300 t3_97 0 3e-16
C301 t3_98 0 3e-16
C302 t3_99 0 3e-16
C303 sink3 0 1.5e-16
CC1 drive1 drive2 5e-17
CC2 t1_1 t2_1 1e-16
CC3 t1_2 t2_2 1e-16
CC4 t1_3 t2_3 1e-16
CC5 t1_4 t2_4 1e-16
CC6 t1_5 t2_5 1e-16
CC7 t1_6 t2_6 1e-16
CC8 t1_7 t2_7 1e-16
CC9 t1_8 t2_8 1e-16
CC10 t1_9 t2_9 1e-16
CC11 t1_10 t2_10 1e-16
CC12 t1_11 t2_11 1e-16
CC13 t1_12 t2_12 1e-16
CC14 t1_13 t2_13 1e-16
CC15 t1_14 t2_14 1e-16
CC16 t1_15 t2_15 1e-16
CC17 t1_16 t2_16 1e-16
CC18 t1_17 t2_17 1e-16
CC19 t1_18 t2_18 1e-16
CC20 t1_19 t2_19 1e-16
CC21 t1_20 t2_20 1e-16
CC22 t1_21 t2_21 1e-16
CC23 t1_22 t2_22 1e-16
CC24 t1_23 t2_23 1e-16
CC25 t1_24 t2_24 1e-16
CC26 t1_25 t2_25 1e-16
CC27 t1_26 t2_26 1e-16
CC28 t1_27 t2_27 1e-16
CC29 t1_28 t2_28 1e-16
CC30 t1_29 t2_29 1e-16
CC31 t1_30 t2_30 1e-16
CC32 t1_31 t2_31 1e-16
CC33 t1_32 t2_32 1e-16
CC34 t1_33 t2_33 1e-16
CC35 t1_34 t2_34 1e-16
CC36 t1_35 t2_35 1e-16
CC37 t1_36 t2_36 1e-16
CC38 t1_37 t2_37 1e-16
CC39 t1_38 t2_38 1e-16
CC40 t1_39 t2_39 1e-16
CC41 t1_40 t2_40 1e-16
CC42 t1_41 t2_41 1e-16
CC43 t1_42 t2_42 1e-16
CC44 t1_43 t2_43 1e-16
CC45 t1_44 t2_44 1e-16
CC46 t1_45 t2_45 1e-16
CC47 t1_46 t2_46 1e-16
CC48 t1_47 t2_47 1e-16
CC49 t1_48 t2_48 1e-16
CC50 t1_49 t2_49 1e-16
CC51 t1_50 t2_50 1e-16
CC52 t1_51 t2_51 1e-16
CC53 t1_52 t2_52 1e-16
CC54 t1_53 t2_53 1e-16
CC55 t1_54 t2_54 1e-16
CC56 t1_55 t2_55 1e-16
CC57 t1_56 t2_56 1e-16
CC58 t1_57 t2_57 1e-16
CC59 t1_58 t2_58 1e-16
CC60 t1_59 t2_59 1e-16
CC61 t1_60 t2_60 1e-16
CC62 t1_61 t2_61 1e-16
CC63 t1_62 t2_62 1e-16
CC64 t1_63 t2_63 1e-16
CC65 t1_64 t2_64 1e-16
CC66 t1_65 t2_65 1e-16
CC67 t1_66 t2_66 1e-16
CC68 t1_67 t2_67 1e-16
CC69 t1_68 t2_68 1e-16
CC70 t1_69 t2_69 1e-16
CC71 t1_70 t2_70 1e-16
CC72 t1_71 t2_71 1e-16
CC73 t1_72 t2_72 1e-16
CC74 t1_73 t2_73 1e-16
CC75 t1_74 t2_74 1e-16
CC76 t1_75 t2_75 1e-16
CC77 t1_76 t2_76 1e-16
CC78 t1_77 t2_77 1e-16
CC79 t1_78 t2_78 1e-16
CC80 t1_79 t2_79 1e-16
CC81 t1_80 t2_80 1e-16
CC82 t1_81 t2_81 1e-16
CC83 t1_82 t2_82 1e-16
CC84 t1_83 t2_83 1e-16
CC85 t1_84 t2_84 1e-16
CC86 t1_85 t2_85 1e-16
CC87 t1_86 t2_86 1e-16
CC88 t1_87 t2_87 1e-16
CC89 t1_88 t2_88 1e-16
CC90 t1_89 t2_89 1e-16
CC91 t1_90 t2_90 1e-16
CC92 t1_91 t2_91 1e-16
CC93 t1_92 t2_92 1e-16
CC94 t1_93 t2_93 1e-16
CC95 t1_94 t2_94 1e-16
CC96 t1_95 t2_95 1e-16
CC97 t1_96 t2_96 1e-16
CC98 t1_97 t2_97 1e-16
CC99 t1_98 t2_98 1e-16
CC100 t1_99 t2_99 1e-16
CC101 sink1 sink2 5e-17
CC102 drive2 drive3 5e-17
CC103 t2_1 t3_1 1e-16
CC104 t2_2 t3_2 1e-16
CC105 t2_3 t3_3 1e-16
CC106 t2_4 t3_4 1e-16
CC107 t2_5 t3_5 1e-16
CC108 t2_6 t3_6 1e-16
CC109 t2_7 t3_7 1e-16
CC110 t2_8 t3_8 1e-16
CC111 t2_9 t3_9 1e-16
CC112 t2_10 t3_10 1e-16
CC113 t2_11 t3_11 1e-16
CC114 t2_12 t3_12 1e-16
CC115 t2_13 t3_13 1e-16
CC116 t2_14 t3_14 1e-16
CC117 t2_15 t3_15 1e-16
CC118 t2_16 t3_16 1e-16
CC119 t2_17 t3_17 1e-16
CC120 t2_18 t3_18 1e-16
CC121 t2_19 t3_19 1e-16
CC122 t2_20 t3_20 1e-16
CC123 t2_21 t3_21 1e-16
CC124 t2_22 t3_22 1e-16
CC125 t2_23 t3_23 1e-16
CC126 t2_24 t3_24 1e-16
CC127 t2_25 t3_25 1e-16
CC128 t2_26 t3_26 1e-16
CC129 t2_27 t3_27 1e-16
CC130 t2_28 t3_28 1e-16
CC131 t2_29 t3_29 1e-16
CC132 t2_30 t3_30 1e-16
CC133 t2_31 t3_31 1e-16
CC134 t2_32 t3_32 1e-16
CC135 t2_33 t3_33 1e-16
CC136 t2_34 t3_34 1e-16
CC137 t2_35 t3_35 1e-16
CC138 t2_36 t3_36 1e-16
CC139 t2_37 t3_37 1e-16
CC140 t2_38 t3_38 1e-16
CC141 t2_39 t3_39 1e-16
CC142 t2_40 t3_40 1e-16
CC143 t2_41 t3_41 1e-16
CC144 t2_42 t3_42 1e-16
CC145 t2_43 t3_43 1e-16
CC146 t2_44 t3_44 1e-16
CC147 t2_45 t3_45 1e-16
CC148 t2_46 t3_46 1e-16
CC149 t2_47 t3_47 1e-16
CC150 t2_48 t3_48 1e-16
CC151 t2_49 t3_49 1e-16
CC152 t2_50 t3_50 1e-16
CC153 t2_51 t3_51 1e-16
CC154 t2_52 t3_52 1e-16
CC155 t2_53 t3_53 1e-16
CC156 t2_54 t3_54 1e-16
CC157 t2_55 t3_55 1e-16
CC158 t2_56 t3_56 1e-16
CC159 t2_57 t3_57 1e-16
CC160 t2_58 t3_58 1e-16
CC161 t2_59 t3_59 1e-16
CC162 t2_60 t3_60 1e-16
CC163 t2_61 t3_61 1e-16
CC164 t2_62 t3_62 1e-16
CC165 t2_63 t3_63 1e-16
CC166 t2_64 t3_64 1e-16
CC167 t2_65 t3_65 1e-16
CC168 t2_66 t3_66 1e-16
CC169 t2_67 t3_67 1e-16
CC170 t2_68 t3_68 1e-16
CC171 t2_69 t3_69 1e-16
CC172 t2_70 t3_70 1e-16
CC173 t2_71 t3_71 1e-16
CC174 t2_72 t3_72 1e-16
CC175 t2_73 t3_73 1e-16
CC176 t2_74 t3_74 1e-16
CC177 t2_75 t3_75 1e-16
CC178 t2_76 t3_76 1e-16
CC179 t2_77 t3_77 1e-16
CC180 t2_78 t3_78 1e-16
CC181 t2_79 t3_79 1e-16
CC182 t2_80 t3_80 1e-16
CC183 t2_81 t3_81 1e-16
CC184 t2_82 t3_82 1e-16
CC185 t2_83 t3_83 1e-16
CC186 t2_84 t3_84 1e-16
CC187 t2_85 t3_85 1e-16
CC188 t2_86 t3_86 1e-16
CC189 t2_87 t3_87 1e-16
CC190 t2_88 t3_88 1e-16
CC191 t2_89 t3_89 1e-16
CC192 t2_90 t3_90 1e-16
CC193 t2_91 t3_91 1e-16
CC194 t2_92 t3_92 1e-16
CC195 t2_93 t3_93 1e-16
CC196 t2_94 t3_94 1e-16
CC197 t2_95 t3_95 1e-16
CC198 t2_96 t3_96 1e-16
CC199 t2_97 t3_97 1e-16
CC200 t2_98 t3_98 1e-16
CC201 t2_99 t3_99 1e-16
CC202 sink2 sink3 5e-17
.ends
