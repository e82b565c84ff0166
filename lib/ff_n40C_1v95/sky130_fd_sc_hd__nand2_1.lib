/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__nand2_1.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.753600;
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
    pin ("A") {
        direction : "input";
        capacitance : 0.0025157;
        rise_capacitance : 0.0025284;
        fall_capacitance : 0.0025031;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0024306;
        rise_capacitance : 0.0024703;
        fall_capacitance : 0.0023909;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.1517365;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.023004, 0.028437, 0.033662, 0.041853, 0.075103, 0.107528, 0.159464, 0.377338, 0.593749, 0.941899", \
                        "0.027494, 0.032737, 0.037883, 0.046058, 0.079546, 0.112196, 0.164332, 0.382075, 0.598426, 0.946669", \
                        "0.038444, 0.044373, 0.049301, 0.057231, 0.090480, 0.123219, 0.175561, 0.393812, 0.609927, 0.957203", \
                        "0.055529, 0.064220, 0.071753, 0.082396, 0.117514, 0.149928, 0.202143, 0.420765, 0.637169, 0.984978", \
                        "0.067426, 0.078019, 0.087220, 0.100205, 0.142242, 0.175190, 0.227104, 0.445543, 0.662080, 1.010185", \
                        "0.082606, 0.095369, 0.106554, 0.122409, 0.173672, 0.212764, 0.265665, 0.483475, 0.699967, 1.048251", \
                        "0.129627, 0.147256, 0.163006, 0.185797, 0.261703, 0.320018, 0.396345, 0.630944, 0.846394, 1.194144", \
                        "0.146748, 0.165767, 0.182787, 0.207494, 0.290614, 0.355022, 0.439472, 0.692192, 0.907002, 1.254382", \
                        "0.166929, 0.187439, 0.205809, 0.232539, 0.323169, 0.394149, 0.487549, 0.765849, 0.982099, 1.328809", \
                        "0.190839, 0.212929, 0.232759, 0.261619, 0.360099, 0.438029, 0.541199, 0.848609, 1.075069, 1.420929", \
                        "0.219280, 0.243050, 0.264420, 0.295570, 0.402270, 0.487470, 0.601160, 0.941060, 1.188550, 1.534930");
            }
            rise_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.018914, 0.025786, 0.032617, 0.043618, 0.089853, 0.135793, 0.209741, 0.520481, 0.829125, 1.326017", \
                        "0.018909, 0.025768, 0.032609, 0.043616, 0.089856, 0.135792, 0.209739, 0.520446, 0.829022, 1.326060", \
                        "0.024661, 0.029703, 0.035257, 0.044885, 0.089854, 0.135784, 0.209743, 0.520468, 0.829082, 1.326042", \
                        "0.038287, 0.044629, 0.050262, 0.058074, 0.094989, 0.137078, 0.209745, 0.520489, 0.829136, 1.326037", \
                        "0.047904, 0.055610, 0.062290, 0.071817, 0.105931, 0.144001, 0.211728, 0.520453, 0.829076, 1.326064", \
                        "0.060018, 0.069585, 0.077826, 0.089387, 0.127394, 0.160717, 0.222102, 0.520470, 0.829045, 1.325960", \
                        "0.096084, 0.109774, 0.122087, 0.139755, 0.196468, 0.238989, 0.295927, 0.545352, 0.833130, 1.326010", \
                        "0.109247, 0.123829, 0.137126, 0.156467, 0.219598, 0.266789, 0.328731, 0.567220, 0.843450, 1.326080", \
                        "0.124963, 0.140369, 0.154580, 0.175541, 0.245470, 0.298070, 0.366240, 0.599730, 0.862940, 1.330070", \
                        "0.143860, 0.160040, 0.175090, 0.197550, 0.274420, 0.333120, 0.408790, 0.645810, 0.894580, 1.343820", \
                        "0.166700, 0.183600, 0.199440, 0.223280, 0.307000, 0.372330, 0.456700, 0.708630, 0.942050, 1.371090");
            }
            cell_fall ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.015355, 0.018419, 0.021370, 0.026026, 0.045133, 0.063890, 0.094056, 0.220736, 0.346830, 0.549608", \
                        "0.019164, 0.022170, 0.025122, 0.029812, 0.049056, 0.067916, 0.098135, 0.224611, 0.350946, 0.553716", \
                        "0.024304, 0.028941, 0.032972, 0.038681, 0.058318, 0.077207, 0.107487, 0.234232, 0.360032, 0.562809", \
                        "0.028724, 0.035676, 0.041728, 0.050286, 0.078013, 0.099244, 0.129413, 0.256121, 0.381880, 0.584206", \
                        "0.029531, 0.037995, 0.045389, 0.055874, 0.089847, 0.115736, 0.149832, 0.276277, 0.401988, 0.604405", \
                        "0.028293, 0.038529, 0.047503, 0.060277, 0.101881, 0.133587, 0.175147, 0.307174, 0.432668, 0.634962", \
                        "0.012779, 0.027700, 0.040783, 0.059443, 0.120909, 0.168328, 0.230644, 0.416208, 0.551984, 0.752974", \
                        "0.004079, 0.020468, 0.034843, 0.055342, 0.122896, 0.175176, 0.244059, 0.449302, 0.598732, 0.801952", \
                        "-0.007651, 0.010329, 0.026117, 0.048640, 0.122852, 0.180389, 0.256439, 0.483529, 0.648489, 0.862779", \
                        "-0.023181, -0.003481, 0.013849, 0.038579, 0.120099, 0.183359, 0.267179, 0.518359, 0.700629, 0.935689", \
                        "-0.043470, -0.021930, -0.002930, 0.024210, 0.113760, 0.183250, 0.275510, 0.553150, 0.754740, 1.014070");
            }
            fall_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.010780, 0.014553, 0.018278, 0.024263, 0.049305, 0.074131, 0.114131, 0.282132, 0.448934, 0.717432", \
                        "0.011990, 0.015191, 0.018562, 0.024231, 0.049307, 0.074130, 0.114111, 0.282109, 0.448753, 0.717561", \
                        "0.017993, 0.021444, 0.024565, 0.028913, 0.050421, 0.074191, 0.114141, 0.282133, 0.448801, 0.717590", \
                        "0.028675, 0.033422, 0.037569, 0.043532, 0.063910, 0.082968, 0.117674, 0.282030, 0.448974, 0.717565", \
                        "0.036609, 0.042397, 0.047429, 0.054561, 0.078262, 0.097432, 0.127967, 0.282564, 0.448821, 0.717595", \
                        "0.047122, 0.054096, 0.060209, 0.068879, 0.097194, 0.119387, 0.149934, 0.289642, 0.449358, 0.717241", \
                        "0.081552, 0.091251, 0.099845, 0.112236, 0.153614, 0.185624, 0.227943, 0.361573, 0.492086, 0.730775", \
                        "0.094496, 0.105006, 0.114321, 0.127766, 0.172941, 0.208210, 0.254748, 0.398711, 0.522200, 0.748610", \
                        "0.109952, 0.121316, 0.131423, 0.145996, 0.195170, 0.233905, 0.285198, 0.441760, 0.564850, 0.777850", \
                        "0.128497, 0.140750, 0.151692, 0.167492, 0.220890, 0.263270, 0.319750, 0.490910, 0.621350, 0.821810", \
                        "0.150840, 0.163980, 0.175790, 0.192910, 0.250850, 0.297020, 0.359040, 0.546980, 0.687990, 0.885090");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.030660, 0.035847, 0.040891, 0.048882, 0.081786, 0.114069, 0.165836, 0.383697, 0.599793, 0.947829", \
                        "0.035154, 0.040334, 0.045392, 0.053426, 0.086508, 0.118954, 0.170914, 0.388401, 0.604366, 0.952392", \
                        "0.046860, 0.051882, 0.056853, 0.064804, 0.097846, 0.130366, 0.182465, 0.400298, 0.616138, 0.963013", \
                        "0.068748, 0.075875, 0.082308, 0.091705, 0.125140, 0.157474, 0.209497, 0.427560, 0.643694, 0.991148", \
                        "0.083875, 0.092551, 0.100379, 0.111788, 0.150581, 0.182847, 0.234656, 0.452556, 0.668739, 1.016515", \
                        "0.102839, 0.113380, 0.122925, 0.136848, 0.184007, 0.221259, 0.273343, 0.490725, 0.706854, 1.054741", \
                        "0.158752, 0.173712, 0.187450, 0.207771, 0.277804, 0.333206, 0.406941, 0.638604, 0.853744, 1.201144", \
                        "0.178509, 0.194688, 0.209587, 0.231699, 0.308574, 0.369782, 0.451332, 0.699902, 0.914502, 1.261482", \
                        "0.201609, 0.219069, 0.235169, 0.259139, 0.343189, 0.410669, 0.500839, 0.774149, 0.989629, 1.336039", \
                        "0.228739, 0.247559, 0.264949, 0.290849, 0.382339, 0.456519, 0.556109, 0.857839, 1.082689, 1.428239", \
                        "0.260780, 0.281060, 0.299790, 0.327740, 0.426960, 0.508150, 0.617920, 0.951420, 1.196600, 1.542340");
            }
            rise_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.025712, 0.032563, 0.039375, 0.050363, 0.096599, 0.142537, 0.216493, 0.527243, 0.835844, 1.332479", \
                        "0.025668, 0.032550, 0.039371, 0.050362, 0.096600, 0.142537, 0.216495, 0.527265, 0.835840, 1.332570", \
                        "0.028595, 0.034490, 0.040597, 0.050817, 0.096597, 0.142544, 0.216487, 0.527264, 0.835850, 1.332634", \
                        "0.042055, 0.048068, 0.053357, 0.061452, 0.100431, 0.143372, 0.216497, 0.527215, 0.835767, 1.332626", \
                        "0.052300, 0.059444, 0.065790, 0.075045, 0.110183, 0.149404, 0.218057, 0.527259, 0.835841, 1.332609", \
                        "0.065387, 0.074209, 0.081949, 0.093007, 0.130232, 0.164907, 0.227477, 0.527280, 0.835852, 1.332614", \
                        "0.102294, 0.115869, 0.127860, 0.144952, 0.200172, 0.242187, 0.298819, 0.550902, 0.839460, 1.332640", \
                        "0.114781, 0.129690, 0.142950, 0.161953, 0.223637, 0.270181, 0.331714, 0.572280, 0.849420, 1.332690", \
                        "0.129213, 0.145497, 0.160042, 0.181024, 0.249830, 0.301700, 0.369350, 0.604080, 0.868600, 1.336420", \
                        "0.146080, 0.163760, 0.179620, 0.202610, 0.279020, 0.337000, 0.412030, 0.649460, 0.899600, 1.349910", \
                        "0.166030, 0.185130, 0.202290, 0.227330, 0.311650, 0.376380, 0.460090, 0.711470, 0.946490, 1.376480");
            }
            cell_fall ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.018761, 0.021781, 0.024698, 0.029313, 0.048353, 0.067117, 0.097215, 0.223822, 0.349815, 0.552576", \
                        "0.022409, 0.025516, 0.028490, 0.033171, 0.052363, 0.071205, 0.101424, 0.228087, 0.353960, 0.556739", \
                        "0.028313, 0.032424, 0.036087, 0.041448, 0.061187, 0.080163, 0.110509, 0.237377, 0.363495, 0.565463", \
                        "0.034560, 0.040749, 0.046163, 0.053865, 0.079393, 0.100182, 0.130968, 0.258373, 0.384368, 0.586767", \
                        "0.036500, 0.044205, 0.050937, 0.060479, 0.091556, 0.115709, 0.149163, 0.277343, 0.403524, 0.606418", \
                        "0.036424, 0.045989, 0.054349, 0.066206, 0.104619, 0.133908, 0.172867, 0.305814, 0.432433, 0.635477", \
                        "0.023347, 0.037942, 0.050681, 0.068751, 0.127472, 0.172128, 0.230374, 0.404726, 0.540524, 0.745414", \
                        "0.015375, 0.031551, 0.045672, 0.065698, 0.130796, 0.180409, 0.245122, 0.437142, 0.581912, 0.789862", \
                        "0.004510, 0.022391, 0.038016, 0.060184, 0.132279, 0.187299, 0.259199, 0.471669, 0.628179, 0.844049", \
                        "-0.009951, 0.009749, 0.026999, 0.051509, 0.131269, 0.192219, 0.272009, 0.507649, 0.678849, 0.908199", \
                        "-0.028940, -0.007280, 0.011730, 0.038780, 0.126950, 0.194370, 0.282800, 0.544350, 0.733110, 0.980250");
            }
            fall_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0020869, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.010900, 0.014616, 0.018315, 0.024278, 0.049293, 0.074123, 0.114120, 0.282101, 0.448967, 0.717357", \
                        "0.011440, 0.014896, 0.018455, 0.024326, 0.049293, 0.074121, 0.114141, 0.282026, 0.448851, 0.717512", \
                        "0.015784, 0.018973, 0.022011, 0.026990, 0.049952, 0.074196, 0.114085, 0.282094, 0.448901, 0.717602", \
                        "0.025448, 0.029298, 0.032825, 0.038134, 0.058658, 0.079662, 0.116321, 0.282034, 0.448983, 0.717592", \
                        "0.032994, 0.037530, 0.041630, 0.047668, 0.069488, 0.089409, 0.122969, 0.282420, 0.448763, 0.717608", \
                        "0.043094, 0.048458, 0.053324, 0.060439, 0.085077, 0.106083, 0.138011, 0.286667, 0.449252, 0.717223", \
                        "0.076272, 0.083306, 0.089885, 0.099728, 0.134087, 0.161718, 0.199699, 0.335683, 0.476860, 0.725825", \
                        "0.088670, 0.096138, 0.103179, 0.113762, 0.151102, 0.181237, 0.222273, 0.362737, 0.497380, 0.737140", \
                        "0.103273, 0.111234, 0.118780, 0.130173, 0.170679, 0.203570, 0.248177, 0.395360, 0.527320, 0.756720", \
                        "0.120437, 0.128943, 0.137062, 0.149350, 0.193250, 0.229130, 0.277860, 0.434440, 0.568100, 0.786710", \
                        "0.140590, 0.149710, 0.158490, 0.171780, 0.219400, 0.258490, 0.311710, 0.480200, 0.618050, 0.830390");
            }
        }
    }
}
