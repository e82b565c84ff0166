/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__mux4_2.spice, corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__mux4_2") {
    area : 22.521600;
    pg_pin ("VGND") {
        pg_type : "primary_ground";
        voltage_name : "VGND";
    }
    pg_pin ("VNB") {
        pg_type : "pwell";
        voltage_name : "VNB";
    }
    pg_pin ("VPB") {
        pg_type : "nwell";
        voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
        pg_type : "primary_power";
        voltage_name : "VPWR";
    }
    pin ("A0") {
        direction : "input";
        capacitance : 0.0015908;
        rise_capacitance : 0.0016254;
        fall_capacitance : 0.0015561;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A1") {
        direction : "input";
        capacitance : 0.0016248;
        rise_capacitance : 0.0016579;
        fall_capacitance : 0.0015917;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0015852;
        rise_capacitance : 0.0016162;
        fall_capacitance : 0.0015541;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A3") {
        direction : "input";
        capacitance : 0.0015554;
        rise_capacitance : 0.0015887;
        fall_capacitance : 0.0015221;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S0") {
        direction : "input";
        capacitance : 0.0051633;
        rise_capacitance : 0.0052410;
        fall_capacitance : 0.0050855;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S1") {
        direction : "input";
        capacitance : 0.0030292;
        rise_capacitance : 0.0031254;
        fall_capacitance : 0.0029330;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
        max_capacitance : 0.1632569;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.339096, 0.351688, 0.381221, 0.447408, 0.604947, 1.031057, 2.251457", \
                        "0.345292, 0.357877, 0.387414, 0.453606, 0.611203, 1.036821, 2.255661", \
                        "0.358205, 0.370798, 0.400341, 0.466535, 0.624290, 1.050613, 2.265963", \
                        "0.386140, 0.398740, 0.428288, 0.494480, 0.652222, 1.078398, 2.299778", \
                        "0.449493, 0.462096, 0.491644, 0.557830, 0.715554, 1.141791, 2.362141", \
                        "0.590024, 0.602644, 0.632204, 0.698404, 0.856194, 1.282614, 2.503394", \
                        "0.868870, 0.882450, 0.913900, 0.982770, 1.142760, 1.569830, 2.790730");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.056247, 0.066091, 0.091642, 0.158505, 0.349350, 0.920764, 2.589080", \
                        "0.056249, 0.066094, 0.091646, 0.158503, 0.349350, 0.920755, 2.589060", \
                        "0.056252, 0.066097, 0.091649, 0.158509, 0.349357, 0.920749, 2.589140", \
                        "0.056262, 0.066104, 0.091657, 0.158513, 0.349354, 0.920748, 2.589130", \
                        "0.056265, 0.066105, 0.091655, 0.158516, 0.349364, 0.920738, 2.589080", \
                        "0.056440, 0.066250, 0.091780, 0.158590, 0.349380, 0.920780, 2.589090", \
                        "0.061970, 0.072010, 0.097720, 0.164020, 0.352630, 0.921460, 2.589150");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.979197, 0.995497, 1.029937, 1.093737, 1.206577, 1.420337, 1.876197", \
                        "0.985691, 1.001991, 1.036451, 1.100281, 1.213661, 1.426681, 1.880341", \
                        "1.002613, 1.018913, 1.053363, 1.117223, 1.230783, 1.444513, 1.895843", \
                        "1.042498, 1.058788, 1.093228, 1.157078, 1.270688, 1.484618, 1.938748", \
                        "1.129121, 1.145411, 1.179851, 1.243681, 1.357281, 1.571451, 2.027311", \
                        "1.321354, 1.337644, 1.372084, 1.435924, 1.549504, 1.763674, 2.219614", \
                        "1.760540, 1.776820, 1.811240, 1.875040, 1.988600, 2.202790, 2.658820");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.114760, 0.120415, 0.134191, 0.165940, 0.239740, 0.418080, 0.899400", \
                        "0.114760, 0.120407, 0.134180, 0.165950, 0.239740, 0.418080, 0.899580", \
                        "0.114760, 0.120410, 0.134190, 0.165950, 0.239750, 0.418070, 0.899650", \
                        "0.114760, 0.120410, 0.134190, 0.165950, 0.239740, 0.418140, 0.899470", \
                        "0.114770, 0.120410, 0.134190, 0.165950, 0.239750, 0.418090, 0.899530", \
                        "0.114770, 0.120420, 0.134190, 0.165950, 0.239780, 0.418110, 0.899370", \
                        "0.114780, 0.120430, 0.134210, 0.166020, 0.239880, 0.418210, 0.899510");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.338919, 0.351593, 0.381294, 0.447831, 0.606267, 1.034327, 2.256617", \
                        "0.345195, 0.357863, 0.387569, 0.454112, 0.612626, 1.040151, 2.260921", \
                        "0.358649, 0.371319, 0.401034, 0.467584, 0.626226, 1.054473, 2.271743", \
                        "0.387986, 0.400665, 0.430384, 0.496934, 0.655563, 1.083578, 2.306828", \
                        "0.454147, 0.466828, 0.496545, 0.563091, 0.721686, 1.149661, 2.371991", \
                        "0.600204, 0.612884, 0.642594, 0.709124, 0.867624, 1.295524, 2.518154", \
                        "0.892000, 0.905620, 0.937140, 1.006150, 1.166560, 1.594680, 2.817210");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.056405, 0.066239, 0.091763, 0.158570, 0.349363, 0.920849, 2.589250", \
                        "0.056408, 0.066240, 0.091764, 0.158574, 0.349369, 0.920836, 2.589200", \
                        "0.056411, 0.066244, 0.091769, 0.158575, 0.349371, 0.920852, 2.589250", \
                        "0.056413, 0.066248, 0.091773, 0.158580, 0.349377, 0.920841, 2.589250", \
                        "0.056416, 0.066246, 0.091772, 0.158575, 0.349368, 0.920853, 2.589230", \
                        "0.056520, 0.066330, 0.091840, 0.158650, 0.349400, 0.920870, 2.589260", \
                        "0.061970, 0.071950, 0.097620, 0.163850, 0.352480, 0.921450, 2.589340");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.963193, 0.979317, 1.013417, 1.076677, 1.188777, 1.401347, 1.855927", \
                        "0.969531, 0.985651, 1.019771, 1.083051, 1.195651, 1.407481, 1.860151", \
                        "0.985963, 1.002093, 1.036213, 1.099513, 1.212273, 1.424833, 1.875073", \
                        "1.024328, 1.040448, 1.074558, 1.137868, 1.250668, 1.463548, 1.916208", \
                        "1.106611, 1.122731, 1.156851, 1.220151, 1.332951, 1.545941, 2.000981", \
                        "1.288254, 1.304384, 1.338494, 1.401804, 1.514584, 1.727554, 2.182234", \
                        "1.702330, 1.718450, 1.752540, 1.815800, 1.928530, 2.141560, 2.596300");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.113213, 0.118822, 0.132506, 0.164090, 0.237540, 0.415580, 0.897520", \
                        "0.113218, 0.118824, 0.132508, 0.164090, 0.237540, 0.415600, 0.897360", \
                        "0.113217, 0.118830, 0.132510, 0.164080, 0.237540, 0.415600, 0.897320", \
                        "0.113220, 0.118830, 0.132510, 0.164090, 0.237550, 0.415540, 0.897490", \
                        "0.113220, 0.118830, 0.132510, 0.164090, 0.237540, 0.415600, 0.897470", \
                        "0.113230, 0.118830, 0.132520, 0.164100, 0.237560, 0.415570, 0.897340", \
                        "0.113240, 0.118860, 0.132540, 0.164180, 0.237690, 0.415680, 0.897670");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.340702, 0.353368, 0.383071, 0.449524, 0.607618, 1.035377, 2.257847", \
                        "0.346867, 0.359537, 0.389243, 0.455703, 0.613865, 1.041091, 2.262011", \
                        "0.359836, 0.372511, 0.402219, 0.468682, 0.626998, 1.054953, 2.272063", \
                        "0.387845, 0.400523, 0.430232, 0.496694, 0.654996, 1.082798, 2.306238", \
                        "0.451474, 0.464153, 0.493864, 0.560321, 0.718605, 1.146351, 2.368611", \
                        "0.593724, 0.606414, 0.636144, 0.702594, 0.860794, 1.288504, 2.511084", \
                        "0.877050, 0.890720, 0.922330, 0.991380, 1.151540, 1.579470, 2.801990");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055708, 0.065593, 0.091129, 0.157832, 0.348536, 0.920452, 2.589160", \
                        "0.055709, 0.065590, 0.091130, 0.157829, 0.348536, 0.920453, 2.589110", \
                        "0.055709, 0.065593, 0.091130, 0.157830, 0.348531, 0.920472, 2.589110", \
                        "0.055710, 0.065595, 0.091132, 0.157833, 0.348539, 0.920448, 2.589120", \
                        "0.055669, 0.065600, 0.091139, 0.157823, 0.348566, 0.920478, 2.589070", \
                        "0.055890, 0.065740, 0.091260, 0.157930, 0.348620, 0.920490, 2.589070", \
                        "0.061370, 0.071450, 0.097170, 0.163310, 0.351740, 0.921110, 2.589140");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("1.010357, 1.026617, 1.061007, 1.124797, 1.237887, 1.452377, 1.909687", \
                        "1.016811, 1.033061, 1.067461, 1.131281, 1.244851, 1.458691, 1.913931", \
                        "1.033523, 1.049783, 1.084183, 1.148023, 1.261753, 1.476293, 1.929243", \
                        "1.072828, 1.089088, 1.123488, 1.187338, 1.301118, 1.515878, 1.971318", \
                        "1.157911, 1.174161, 1.208571, 1.272421, 1.386211, 1.601151, 2.058611", \
                        "1.346954, 1.363214, 1.397624, 1.461464, 1.575244, 1.790164, 2.247504", \
                        "1.779430, 1.795680, 1.830070, 1.893880, 2.007600, 2.222560, 2.679980");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.113169, 0.118926, 0.132880, 0.164900, 0.239230, 0.418710, 0.900850", \
                        "0.113165, 0.118920, 0.132880, 0.164910, 0.239230, 0.418710, 0.900980", \
                        "0.113160, 0.118920, 0.132880, 0.164910, 0.239220, 0.418710, 0.900980", \
                        "0.113170, 0.118920, 0.132890, 0.164910, 0.239230, 0.418720, 0.900820", \
                        "0.113180, 0.118930, 0.132880, 0.164910, 0.239240, 0.418730, 0.900730", \
                        "0.113170, 0.118940, 0.132890, 0.164910, 0.239260, 0.418770, 0.900900", \
                        "0.113200, 0.118960, 0.132920, 0.164980, 0.239370, 0.418810, 0.901070");
            }
        }
        timing () {
            related_pin : "A3";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.338709, 0.351393, 0.381129, 0.447656, 0.605904, 1.033807, 2.256307", \
                        "0.344892, 0.357577, 0.387317, 0.453849, 0.612154, 1.039601, 2.260551", \
                        "0.357994, 0.370687, 0.400429, 0.466965, 0.625411, 1.053473, 2.270853", \
                        "0.386597, 0.399294, 0.429039, 0.495574, 0.654007, 1.081898, 2.305208", \
                        "0.451245, 0.463943, 0.493688, 0.560217, 0.718607, 1.146431, 2.368741", \
                        "0.594564, 0.607264, 0.637014, 0.703524, 0.861824, 1.289594, 2.512244", \
                        "0.878810, 0.892490, 0.924120, 0.993210, 1.153470, 1.581470, 2.804060");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055842, 0.065705, 0.091260, 0.158002, 0.348744, 0.920623, 2.589260", \
                        "0.055842, 0.065708, 0.091261, 0.158001, 0.348744, 0.920618, 2.589210", \
                        "0.055843, 0.065709, 0.091263, 0.158002, 0.348754, 0.920625, 2.589270", \
                        "0.055846, 0.065711, 0.091268, 0.158008, 0.348752, 0.920606, 2.589270", \
                        "0.055850, 0.065714, 0.091270, 0.158010, 0.348765, 0.920639, 2.589210", \
                        "0.056030, 0.065880, 0.091390, 0.158130, 0.348800, 0.920630, 2.589230", \
                        "0.061510, 0.071560, 0.097260, 0.163500, 0.351920, 0.921270, 2.589290");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("1.013147, 1.029367, 1.063727, 1.127447, 1.240427, 1.454807, 1.912047", \
                        "1.019601, 1.035821, 1.070181, 1.133931, 1.247401, 1.461021, 1.916171", \
                        "1.036233, 1.052453, 1.086823, 1.150593, 1.264203, 1.478553, 1.931383", \
                        "1.075588, 1.091828, 1.126188, 1.189968, 1.303638, 1.518238, 1.973908", \
                        "1.161171, 1.177401, 1.211771, 1.275541, 1.389211, 1.604031, 2.061221", \
                        "1.349754, 1.365984, 1.400354, 1.464114, 1.577774, 1.792584, 2.249914", \
                        "1.779490, 1.795720, 1.830070, 1.893800, 2.007400, 2.222240, 2.679630");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.113012, 0.118748, 0.132690, 0.164690, 0.238970, 0.418500, 0.900710", \
                        "0.113006, 0.118750, 0.132690, 0.164680, 0.238980, 0.418520, 0.900890", \
                        "0.113000, 0.118760, 0.132700, 0.164680, 0.238990, 0.418530, 0.900930", \
                        "0.113010, 0.118760, 0.132700, 0.164680, 0.238980, 0.418450, 0.900750", \
                        "0.113020, 0.118760, 0.132690, 0.164690, 0.238980, 0.418550, 0.900700", \
                        "0.113010, 0.118760, 0.132690, 0.164690, 0.239010, 0.418540, 0.900750", \
                        "0.113040, 0.118790, 0.132730, 0.164770, 0.239110, 0.418610, 0.901010");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S1) | (!A0&A1&!A2&!A3&!S1) | (!A0&A1&!A2&A3&!S1) | (!A0&A1&!A2&A3&S1) | (!A0&A1&A2&!A3&!S1) | (!A0&A1&A2&A3&!S1) | (A0&!A1&!A2&A3&S1) | (A0&A1&!A2&A3&S1)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.323870, 0.336582, 0.366389, 0.432978, 0.591261, 1.019107, 2.241447", \
                        "0.330379, 0.343093, 0.372906, 0.439517, 0.597967, 1.025241, 2.246821", \
                        "0.345077, 0.357805, 0.387621, 0.454242, 0.612755, 1.040493, 2.259463", \
                        "0.378411, 0.391145, 0.420965, 0.487586, 0.646107, 1.074058, 2.295288", \
                        "0.454908, 0.467640, 0.497453, 0.564056, 0.722484, 1.150371, 2.372421", \
                        "0.624464, 0.637164, 0.666894, 0.733354, 0.891524, 1.319224, 2.542034", \
                        "0.961730, 0.975680, 1.007690, 1.077080, 1.237380, 1.665090, 2.887610");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.056188, 0.066076, 0.091658, 0.158398, 0.349014, 0.920705, 2.589220", \
                        "0.056190, 0.066078, 0.091661, 0.158400, 0.349017, 0.920696, 2.589260", \
                        "0.056195, 0.066083, 0.091665, 0.158404, 0.349015, 0.920703, 2.589280", \
                        "0.056198, 0.066085, 0.091669, 0.158405, 0.349030, 0.920708, 2.589280", \
                        "0.056156, 0.066041, 0.091621, 0.158365, 0.349006, 0.920697, 2.589230", \
                        "0.056010, 0.065890, 0.091470, 0.158220, 0.348920, 0.920650, 2.589230", \
                        "0.063480, 0.073370, 0.098730, 0.164310, 0.352180, 0.921120, 2.589220");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.960966, 0.977217, 1.011667, 1.075507, 1.188937, 1.403237, 1.860447", \
                        "0.966991, 0.983251, 1.017721, 1.081581, 1.195191, 1.409101, 1.864201", \
                        "0.982243, 0.998523, 1.032983, 1.096873, 1.210563, 1.424893, 1.877503", \
                        "1.019598, 1.035868, 1.070318, 1.134198, 1.247928, 1.462568, 1.917828", \
                        "1.108641, 1.124921, 1.159371, 1.223241, 1.336951, 1.551721, 2.008261", \
                        "1.318514, 1.334794, 1.369254, 1.433114, 1.546784, 1.761614, 2.218634", \
                        "1.808090, 1.824360, 1.858800, 1.922620, 2.036260, 2.251100, 2.708410");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.112772, 0.118530, 0.132502, 0.164550, 0.239000, 0.418700, 0.900970", \
                        "0.112765, 0.118528, 0.132505, 0.164550, 0.238990, 0.418700, 0.900880", \
                        "0.112760, 0.118531, 0.132500, 0.164550, 0.238990, 0.418710, 0.900630", \
                        "0.112760, 0.118530, 0.132500, 0.164550, 0.238990, 0.418680, 0.900930", \
                        "0.112770, 0.118530, 0.132490, 0.164550, 0.239010, 0.418700, 0.900890", \
                        "0.112770, 0.118520, 0.132480, 0.164550, 0.239030, 0.418760, 0.900630", \
                        "0.112800, 0.118580, 0.132550, 0.164650, 0.239200, 0.418880, 0.901060");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&A2&!A3&S1) | (!A0&A1&A2&!A3&S1) | (A0&!A1&!A2&!A3&!S1) | (A0&!A1&!A2&A3&!S1) | (A0&!A1&A2&!A3&!S1) | (A0&!A1&A2&!A3&S1) | (A0&!A1&A2&A3&!S1) | (A0&A1&A2&!A3&S1)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.538740, 0.551426, 0.581166, 0.647596, 0.805190, 1.231367, 2.452887", \
                        "0.545664, 0.558351, 0.588095, 0.654541, 0.812377, 1.238021, 2.457351", \
                        "0.562274, 0.574964, 0.604709, 0.671165, 0.829079, 1.255303, 2.472323", \
                        "0.601971, 0.614669, 0.644416, 0.710877, 0.868829, 1.295388, 2.514768", \
                        "0.695285, 0.707986, 0.737737, 0.804201, 0.962171, 1.388891, 2.609621", \
                        "0.911484, 0.924184, 0.953934, 1.020404, 1.178384, 1.605184, 2.826574", \
                        "1.369860, 1.382590, 1.412380, 1.478890, 1.636930, 2.063860, 3.285590");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055948, 0.065827, 0.091384, 0.158085, 0.348735, 0.920480, 2.589100", \
                        "0.055948, 0.065828, 0.091384, 0.158089, 0.348741, 0.920477, 2.589070", \
                        "0.055950, 0.065827, 0.091384, 0.158090, 0.348730, 0.920484, 2.589000", \
                        "0.055950, 0.065826, 0.091384, 0.158090, 0.348727, 0.920469, 2.589080", \
                        "0.055953, 0.065828, 0.091384, 0.158087, 0.348740, 0.920460, 2.589090", \
                        "0.055960, 0.065830, 0.091400, 0.158100, 0.348750, 0.920490, 2.589050", \
                        "0.056110, 0.065990, 0.091540, 0.158190, 0.348810, 0.920530, 2.589050");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("1.032057, 1.048257, 1.082617, 1.146317, 1.259647, 1.474587, 1.931587", \
                        "1.039021, 1.055231, 1.089601, 1.153341, 1.266921, 1.481031, 1.936821", \
                        "1.054283, 1.070533, 1.104913, 1.168693, 1.282353, 1.496763, 1.949963", \
                        "1.087308, 1.103558, 1.137938, 1.201738, 1.315458, 1.530288, 1.987228", \
                        "1.160911, 1.177161, 1.211531, 1.275351, 1.389091, 1.603981, 2.062431", \
                        "1.295564, 1.311814, 1.346184, 1.409994, 1.523744, 1.738664, 2.196694", \
                        "1.531150, 1.547450, 1.581910, 1.645810, 1.759650, 1.974630, 2.432360");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.113022, 0.118790, 0.132750, 0.164750, 0.239020, 0.418500, 0.900910", \
                        "0.113020, 0.118790, 0.132750, 0.164740, 0.239020, 0.418520, 0.900790", \
                        "0.113020, 0.118780, 0.132750, 0.164750, 0.239020, 0.418510, 0.900670", \
                        "0.113020, 0.118780, 0.132740, 0.164740, 0.239010, 0.418510, 0.900790", \
                        "0.113020, 0.118770, 0.132740, 0.164750, 0.239010, 0.418560, 0.900750", \
                        "0.113020, 0.118770, 0.132730, 0.164740, 0.239030, 0.418520, 0.901000", \
                        "0.113440, 0.119170, 0.133070, 0.165000, 0.239250, 0.418740, 0.901150");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S0) | (!A0&!A1&A2&!A3&!S0) | (!A0&!A1&A2&A3&!S0) | (!A0&!A1&A2&A3&S0) | (!A0&A1&A2&!A3&!S0) | (!A0&A1&A2&A3&!S0) | (A0&!A1&!A2&A3&S0) | (A0&!A1&A2&A3&S0)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.239459, 0.252113, 0.281775, 0.348280, 0.506596, 0.933805, 2.155247", \
                        "0.245315, 0.257967, 0.287634, 0.354160, 0.512637, 0.939299, 2.159911", \
                        "0.258988, 0.271646, 0.301318, 0.367853, 0.526407, 0.953563, 2.171543", \
                        "0.290180, 0.302842, 0.332528, 0.399044, 0.557523, 0.984958, 2.205468", \
                        "0.361431, 0.374061, 0.403661, 0.469965, 0.628166, 1.055731, 2.277361", \
                        "0.520774, 0.533484, 0.563314, 0.629644, 0.787644, 1.215194, 2.437444", \
                        "0.807030, 0.820760, 0.852150, 0.920550, 1.080580, 1.509680, 2.731810");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055643, 0.065484, 0.090981, 0.157562, 0.348140, 0.919946, 2.588580", \
                        "0.055651, 0.065495, 0.090989, 0.157571, 0.348142, 0.919955, 2.588580", \
                        "0.055662, 0.065506, 0.091001, 0.157580, 0.348143, 0.919933, 2.588510", \
                        "0.055657, 0.065497, 0.090990, 0.157576, 0.348149, 0.919946, 2.588520", \
                        "0.055548, 0.065405, 0.090935, 0.157591, 0.348201, 0.919939, 2.588570", \
                        "0.056650, 0.066520, 0.091850, 0.158090, 0.348280, 0.919950, 2.588540", \
                        "0.066630, 0.075530, 0.099440, 0.164180, 0.353370, 0.922190, 2.588610");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.595938, 0.612215, 0.646622, 0.710339, 0.823063, 1.035807, 1.491097", \
                        "0.602263, 0.618546, 0.652988, 0.716780, 0.829705, 1.042111, 1.495481", \
                        "0.617005, 0.633260, 0.667670, 0.731465, 0.844495, 1.057313, 1.508103", \
                        "0.651810, 0.668034, 0.702407, 0.766126, 0.879178, 1.092268, 1.545428", \
                        "0.734577, 0.750811, 0.785151, 0.848751, 0.961741, 1.175041, 1.629601", \
                        "0.922274, 0.938464, 0.972684, 1.036074, 1.148974, 1.362404, 1.817984", \
                        "1.338940, 1.354700, 1.388230, 1.450850, 1.563150, 1.776290, 2.231620");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.112919, 0.118522, 0.132203, 0.163888, 0.238048, 0.416816, 0.898520", \
                        "0.112919, 0.118522, 0.132203, 0.163884, 0.238038, 0.416828, 0.898590", \
                        "0.112908, 0.118512, 0.132195, 0.163880, 0.238033, 0.416783, 0.898520", \
                        "0.112878, 0.118487, 0.132165, 0.163873, 0.238029, 0.416871, 0.898550", \
                        "0.112799, 0.118400, 0.132084, 0.163860, 0.238060, 0.416890, 0.898520", \
                        "0.112550, 0.118160, 0.131930, 0.163920, 0.238210, 0.416920, 0.898490", \
                        "0.108850, 0.114920, 0.129490, 0.162410, 0.237440, 0.416580, 0.898460");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&A1&!A2&!A3&S0) | (!A0&A1&A2&!A3&S0) | (A0&!A1&!A2&!A3&!S0) | (A0&!A1&!A2&A3&!S0) | (A0&A1&!A2&!A3&!S0) | (A0&A1&!A2&!A3&S0) | (A0&A1&!A2&A3&!S0) | (A0&A1&A2&!A3&S0)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.317015, 0.329555, 0.358973, 0.425021, 0.582584, 1.009467, 2.230927", \
                        "0.323726, 0.336263, 0.365684, 0.431747, 0.589576, 1.015891, 2.235401", \
                        "0.340511, 0.353047, 0.382473, 0.448547, 0.606466, 1.033243, 2.250713", \
                        "0.380937, 0.393476, 0.422904, 0.488986, 0.646960, 1.074058, 2.293998", \
                        "0.475572, 0.488116, 0.517553, 0.583645, 0.741666, 1.169021, 2.390781", \
                        "0.682294, 0.694844, 0.724284, 0.790394, 0.948434, 1.375804, 2.598004", \
                        "1.075870, 1.088390, 1.117770, 1.183730, 1.341550, 1.768930, 2.990970");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055421, 0.065206, 0.090661, 0.157439, 0.348423, 0.920150, 2.588630", \
                        "0.055421, 0.065205, 0.090658, 0.157435, 0.348429, 0.920138, 2.588620", \
                        "0.055418, 0.065203, 0.090656, 0.157433, 0.348428, 0.920148, 2.588580", \
                        "0.055417, 0.065202, 0.090654, 0.157432, 0.348420, 0.920170, 2.588620", \
                        "0.055428, 0.065211, 0.090664, 0.157438, 0.348428, 0.920140, 2.588620", \
                        "0.055470, 0.065250, 0.090700, 0.157470, 0.348440, 0.920170, 2.588610", \
                        "0.055480, 0.065250, 0.090660, 0.157250, 0.348330, 0.920200, 2.588610");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.579919, 0.596076, 0.630384, 0.693991, 0.806615, 1.020917, 1.477527", \
                        "0.588460, 0.604652, 0.639020, 0.702695, 0.815779, 1.029341, 1.483501", \
                        "0.605915, 0.622147, 0.656578, 0.720291, 0.833004, 1.043583, 1.493853", \
                        "0.636505, 0.652761, 0.687219, 0.750964, 0.864004, 1.078528, 1.536158", \
                        "0.693005, 0.709241, 0.743597, 0.807201, 0.920251, 1.134201, 1.593091", \
                        "0.821974, 0.838114, 0.872254, 0.935654, 1.048794, 1.263024, 1.719304", \
                        "1.024770, 1.040750, 1.074590, 1.137520, 1.249920, 1.463570, 1.920340");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.111783, 0.117487, 0.131256, 0.163027, 0.237732, 0.417743, 0.900160", \
                        "0.111789, 0.117493, 0.131264, 0.163041, 0.237745, 0.417753, 0.900050", \
                        "0.111792, 0.117496, 0.131266, 0.163053, 0.237769, 0.417713, 0.899960", \
                        "0.111750, 0.117454, 0.131228, 0.163043, 0.237786, 0.417811, 0.900150", \
                        "0.111528, 0.117235, 0.131084, 0.163094, 0.237860, 0.417840, 0.900080", \
                        "0.110860, 0.116660, 0.130820, 0.163230, 0.238040, 0.417920, 0.900190", \
                        "0.108630, 0.114510, 0.128780, 0.161240, 0.236120, 0.416640, 0.899510");
            }
        }
    }
}
