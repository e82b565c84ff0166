/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__mux4_2.spice, corner ff_n40C_1v95 */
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
        capacitance : 0.0017703;
        rise_capacitance : 0.0018168;
        fall_capacitance : 0.0017238;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A1") {
        direction : "input";
        capacitance : 0.0018009;
        rise_capacitance : 0.0018482;
        fall_capacitance : 0.0017536;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0017568;
        rise_capacitance : 0.0018018;
        fall_capacitance : 0.0017119;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A3") {
        direction : "input";
        capacitance : 0.0017301;
        rise_capacitance : 0.0017763;
        fall_capacitance : 0.0016839;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S0") {
        direction : "input";
        capacitance : 0.0056550;
        rise_capacitance : 0.0057963;
        fall_capacitance : 0.0055137;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S1") {
        direction : "input";
        capacitance : 0.0033757;
        rise_capacitance : 0.0034824;
        fall_capacitance : 0.0032690;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
        max_capacitance : 0.2845877;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.118693, 0.124729, 0.138930, 0.170929, 0.247937, 0.457102, 1.059747", \
                        "0.122071, 0.128115, 0.142317, 0.174331, 0.251318, 0.460468, 1.063451", \
                        "0.129546, 0.135589, 0.149793, 0.181808, 0.258841, 0.468581, 1.070023", \
                        "0.145956, 0.151997, 0.166193, 0.198186, 0.275233, 0.485125, 1.087968", \
                        "0.175656, 0.181896, 0.196466, 0.228944, 0.306353, 0.516260, 1.118561", \
                        "0.212149, 0.219074, 0.234999, 0.269300, 0.348212, 0.558654, 1.160774", \
                        "0.225709, 0.233259, 0.250659, 0.286969, 0.367349, 0.578039, 1.180169", \
                        "0.228500, 0.236710, 0.255990, 0.295620, 0.378560, 0.589780, 1.191750");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.026177, 0.031160, 0.044074, 0.078474, 0.177968, 0.475487, 1.343379", \
                        "0.026182, 0.031161, 0.044072, 0.078477, 0.177975, 0.475482, 1.343267", \
                        "0.026182, 0.031162, 0.044075, 0.078476, 0.177995, 0.475488, 1.343422", \
                        "0.026169, 0.031151, 0.044068, 0.078480, 0.177994, 0.475491, 1.343453", \
                        "0.027560, 0.032574, 0.045453, 0.079572, 0.178419, 0.475514, 1.343424", \
                        "0.032389, 0.037619, 0.050505, 0.083829, 0.180859, 0.476173, 1.343460", \
                        "0.036990, 0.042600, 0.055820, 0.088420, 0.183350, 0.476840, 1.343730", \
                        "0.042740, 0.048910, 0.063320, 0.095870, 0.187630, 0.477840, 1.343950");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.260742, 0.268261, 0.285735, 0.320880, 0.384033, 0.500275, 0.752907", \
                        "0.265701, 0.273220, 0.290699, 0.325870, 0.388965, 0.505013, 0.756923", \
                        "0.276239, 0.283756, 0.301228, 0.336396, 0.399593, 0.516219, 0.765598", \
                        "0.298437, 0.305953, 0.323425, 0.358582, 0.421758, 0.538425, 0.791058", \
                        "0.348593, 0.356106, 0.373551, 0.408645, 0.471752, 0.588427, 0.841321", \
                        "0.457214, 0.465004, 0.483054, 0.519164, 0.583404, 0.700694, 0.953734", \
                        "0.543189, 0.551279, 0.570139, 0.607789, 0.674329, 0.794199, 1.048769", \
                        "0.659470, 0.667980, 0.687930, 0.727840, 0.797750, 0.921330, 1.179110");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.058199, 0.062142, 0.071658, 0.091444, 0.131524, 0.230060, 0.510364", \
                        "0.058200, 0.062142, 0.071657, 0.091443, 0.131529, 0.230067, 0.510421", \
                        "0.058197, 0.062137, 0.071651, 0.091437, 0.131534, 0.229996, 0.510543", \
                        "0.058168, 0.062106, 0.071617, 0.091410, 0.131501, 0.229970, 0.510590", \
                        "0.057984, 0.061917, 0.071429, 0.091251, 0.131399, 0.229966, 0.510355", \
                        "0.061910, 0.065856, 0.075340, 0.094830, 0.133840, 0.231060, 0.510880", \
                        "0.066620, 0.070680, 0.080430, 0.100220, 0.139250, 0.235330, 0.512750", \
                        "0.073360, 0.077600, 0.087850, 0.108190, 0.147150, 0.242400, 0.517610");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.118922, 0.124997, 0.139301, 0.171619, 0.249559, 0.460437, 1.064537", \
                        "0.122572, 0.128649, 0.142957, 0.175289, 0.253209, 0.463992, 1.068131", \
                        "0.130667, 0.136743, 0.151052, 0.183387, 0.261348, 0.472715, 1.075183", \
                        "0.148258, 0.154331, 0.168635, 0.200950, 0.278866, 0.490278, 1.094248", \
                        "0.180319, 0.186575, 0.201211, 0.233907, 0.311937, 0.523149, 1.127001", \
                        "0.221983, 0.228894, 0.244833, 0.279233, 0.358535, 0.569994, 1.173534", \
                        "0.240439, 0.247959, 0.265339, 0.301669, 0.382299, 0.593879, 1.197339", \
                        "0.250880, 0.259050, 0.278280, 0.317870, 0.400960, 0.612930, 1.216350");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.026070, 0.031060, 0.043961, 0.078306, 0.177790, 0.475386, 1.343442", \
                        "0.026072, 0.031062, 0.043964, 0.078307, 0.177794, 0.475397, 1.343364", \
                        "0.026070, 0.031061, 0.043965, 0.078306, 0.177781, 0.475458, 1.343369", \
                        "0.026054, 0.031042, 0.043946, 0.078295, 0.177792, 0.475402, 1.343442", \
                        "0.027353, 0.032380, 0.045251, 0.079326, 0.178226, 0.475521, 1.343459", \
                        "0.032092, 0.037309, 0.050229, 0.083557, 0.180672, 0.476172, 1.343380", \
                        "0.036630, 0.042240, 0.055490, 0.088080, 0.183110, 0.476790, 1.343560", \
                        "0.042400, 0.048560, 0.062970, 0.095460, 0.187310, 0.477710, 1.343990");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.264165, 0.271629, 0.289040, 0.324187, 0.387576, 0.504271, 0.757307", \
                        "0.268967, 0.276433, 0.293850, 0.329022, 0.392397, 0.508828, 0.761230", \
                        "0.278990, 0.286456, 0.303872, 0.339043, 0.402513, 0.519552, 0.769561", \
                        "0.299741, 0.307213, 0.324625, 0.359785, 0.423230, 0.540319, 0.793345", \
                        "0.346505, 0.353978, 0.371365, 0.406461, 0.469829, 0.586892, 0.840231", \
                        "0.446744, 0.454494, 0.472524, 0.508704, 0.573314, 0.691144, 0.944674", \
                        "0.525089, 0.533169, 0.552019, 0.589739, 0.656679, 0.777139, 1.032409", \
                        "0.630330, 0.638830, 0.658770, 0.698730, 0.769020, 0.893250, 1.151760");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.058107, 0.061981, 0.071392, 0.091153, 0.131383, 0.230233, 0.510739", \
                        "0.058107, 0.061979, 0.071389, 0.091151, 0.131377, 0.230265, 0.510566", \
                        "0.058103, 0.061974, 0.071385, 0.091146, 0.131364, 0.230203, 0.510881", \
                        "0.058071, 0.061944, 0.071353, 0.091119, 0.131359, 0.230110, 0.510910", \
                        "0.057896, 0.061765, 0.071175, 0.090976, 0.131298, 0.230131, 0.510678", \
                        "0.062097, 0.065975, 0.075367, 0.094860, 0.134200, 0.231640, 0.511570", \
                        "0.066820, 0.070830, 0.080500, 0.100290, 0.139600, 0.236040, 0.513740", \
                        "0.073420, 0.077630, 0.087780, 0.108180, 0.147540, 0.242920, 0.518500");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.120300, 0.126339, 0.140612, 0.172896, 0.250717, 0.461370, 1.065387", \
                        "0.123780, 0.129824, 0.144098, 0.176397, 0.254189, 0.464778, 1.069391", \
                        "0.131413, 0.137457, 0.151731, 0.184031, 0.261852, 0.473047, 1.075773", \
                        "0.148074, 0.154116, 0.168386, 0.200669, 0.278454, 0.489661, 1.093418", \
                        "0.178598, 0.184829, 0.199449, 0.232134, 0.310058, 0.521101, 1.124811", \
                        "0.216598, 0.223499, 0.239456, 0.273902, 0.353113, 0.564354, 1.167954", \
                        "0.231539, 0.239049, 0.256449, 0.292859, 0.373419, 0.584789, 1.188259", \
                        "0.236490, 0.244650, 0.263910, 0.303590, 0.386590, 0.598280, 1.201530");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.025773, 0.030790, 0.043771, 0.078101, 0.177470, 0.475186, 1.343410", \
                        "0.025797, 0.030819, 0.043770, 0.078102, 0.177466, 0.475193, 1.343341", \
                        "0.025798, 0.030821, 0.043774, 0.078104, 0.177461, 0.475237, 1.343328", \
                        "0.025803, 0.030826, 0.043782, 0.078118, 0.177472, 0.475172, 1.343412", \
                        "0.027136, 0.032209, 0.045137, 0.079195, 0.177931, 0.475301, 1.343410", \
                        "0.031906, 0.037177, 0.050201, 0.083531, 0.180394, 0.475934, 1.343330", \
                        "0.036420, 0.042090, 0.055480, 0.088120, 0.182840, 0.476560, 1.343640", \
                        "0.042220, 0.048460, 0.062990, 0.095530, 0.187110, 0.477430, 1.343770");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.275782, 0.283409, 0.301078, 0.336397, 0.399828, 0.516966, 0.770734", \
                        "0.280728, 0.288353, 0.306030, 0.341373, 0.404767, 0.521655, 0.774737", \
                        "0.291076, 0.298718, 0.316394, 0.351740, 0.415239, 0.532696, 0.783283", \
                        "0.312755, 0.320401, 0.338077, 0.373416, 0.436909, 0.554413, 0.808141", \
                        "0.361837, 0.369485, 0.387150, 0.422459, 0.485908, 0.603419, 0.857451", \
                        "0.468874, 0.476794, 0.495054, 0.531324, 0.595824, 0.713974, 0.968254", \
                        "0.553599, 0.561879, 0.581009, 0.618899, 0.685719, 0.806349, 1.062149", \
                        "0.667650, 0.676390, 0.696750, 0.737030, 0.807310, 0.931760, 1.190740");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.059004, 0.062792, 0.071945, 0.091239, 0.131400, 0.230822, 0.511611", \
                        "0.059004, 0.062792, 0.071945, 0.091242, 0.131406, 0.230865, 0.511708", \
                        "0.058998, 0.062794, 0.071943, 0.091240, 0.131410, 0.230803, 0.511286", \
                        "0.058994, 0.062785, 0.071935, 0.091236, 0.131395, 0.230770, 0.511359", \
                        "0.058927, 0.062717, 0.071871, 0.091189, 0.131409, 0.230799, 0.511744", \
                        "0.062852, 0.066630, 0.075730, 0.094680, 0.133840, 0.231930, 0.511900", \
                        "0.067800, 0.071730, 0.081100, 0.100260, 0.139220, 0.236260, 0.513770", \
                        "0.074780, 0.078930, 0.088850, 0.108530, 0.147320, 0.243090, 0.518970");
            }
        }
        timing () {
            related_pin : "A3";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.120009, 0.126056, 0.140341, 0.172657, 0.250550, 0.461270, 1.065317", \
                        "0.123578, 0.129627, 0.143912, 0.176242, 0.254093, 0.464744, 1.069211", \
                        "0.131460, 0.137509, 0.151795, 0.184126, 0.262012, 0.473254, 1.075863", \
                        "0.148579, 0.154625, 0.168907, 0.201217, 0.279059, 0.490309, 1.094068", \
                        "0.179606, 0.185839, 0.200465, 0.233169, 0.311141, 0.522225, 1.125991", \
                        "0.218158, 0.225060, 0.241024, 0.275491, 0.354757, 0.566074, 1.169664", \
                        "0.233439, 0.240949, 0.258359, 0.294809, 0.375429, 0.586879, 1.190369", \
                        "0.238810, 0.246970, 0.266240, 0.305970, 0.389060, 0.600850, 1.204170");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.025796, 0.030827, 0.043801, 0.078170, 0.177582, 0.475253, 1.343447", \
                        "0.025796, 0.030827, 0.043799, 0.078173, 0.177580, 0.475260, 1.343374", \
                        "0.025796, 0.030829, 0.043803, 0.078174, 0.177576, 0.475306, 1.343352", \
                        "0.025790, 0.030822, 0.043798, 0.078177, 0.177586, 0.475253, 1.343440", \
                        "0.027113, 0.032194, 0.045143, 0.079239, 0.178012, 0.475365, 1.343439", \
                        "0.031887, 0.037168, 0.050205, 0.083553, 0.180471, 0.476023, 1.343320", \
                        "0.036400, 0.042100, 0.055500, 0.088140, 0.182960, 0.476650, 1.343660", \
                        "0.042150, 0.048400, 0.063000, 0.095600, 0.187200, 0.477580, 1.343770");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.278139, 0.285803, 0.303564, 0.339064, 0.402708, 0.520058, 0.774054", \
                        "0.283087, 0.290752, 0.308520, 0.344043, 0.407700, 0.524759, 0.778180", \
                        "0.293604, 0.301276, 0.319045, 0.354575, 0.418322, 0.536010, 0.786883", \
                        "0.315316, 0.322994, 0.340765, 0.376284, 0.440013, 0.557749, 0.811813", \
                        "0.364033, 0.371717, 0.389475, 0.424959, 0.488642, 0.606375, 0.860611", \
                        "0.469994, 0.477944, 0.496304, 0.532744, 0.597464, 0.715834, 0.970324", \
                        "0.553749, 0.562059, 0.581279, 0.619349, 0.686419, 0.807309, 1.063319", \
                        "0.666670, 0.675430, 0.695850, 0.736320, 0.806870, 0.931590, 1.190850");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.059389, 0.063211, 0.072425, 0.091771, 0.131893, 0.231273, 0.511958", \
                        "0.059390, 0.063212, 0.072426, 0.091769, 0.131887, 0.231250, 0.512031", \
                        "0.059389, 0.063210, 0.072423, 0.091772, 0.131897, 0.231296, 0.511824", \
                        "0.059373, 0.063199, 0.072410, 0.091759, 0.131905, 0.231309, 0.511877", \
                        "0.059293, 0.063112, 0.072325, 0.091697, 0.131875, 0.231303, 0.512020", \
                        "0.063185, 0.067010, 0.076160, 0.095180, 0.134340, 0.232270, 0.512330", \
                        "0.068090, 0.072050, 0.081510, 0.100770, 0.139740, 0.236640, 0.514150", \
                        "0.074990, 0.079190, 0.089200, 0.109040, 0.147840, 0.243540, 0.519350");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S1) | (!A0&A1&!A2&!A3&!S1) | (!A0&A1&!A2&A3&!S1) | (!A0&A1&!A2&A3&S1) | (!A0&A1&A2&!A3&!S1) | (!A0&A1&A2&A3&!S1) | (A0&!A1&!A2&A3&S1) | (A0&A1&!A2&A3&S1)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.111177, 0.117225, 0.131529, 0.163905, 0.241700, 0.452578, 1.055997", \
                        "0.114396, 0.120445, 0.134755, 0.167148, 0.244963, 0.455684, 1.059091", \
                        "0.121776, 0.127827, 0.142145, 0.174549, 0.252383, 0.463194, 1.066693", \
                        "0.137757, 0.143795, 0.158086, 0.190423, 0.268169, 0.479232, 1.083108", \
                        "0.160411, 0.166797, 0.181725, 0.214770, 0.292864, 0.503938, 1.107481", \
                        "0.168595, 0.176214, 0.193687, 0.229737, 0.309684, 0.521134, 1.124584", \
                        "0.153634, 0.161939, 0.181399, 0.220799, 0.302819, 0.514279, 1.117789", \
                        "0.112880, 0.121770, 0.143200, 0.187310, 0.273530, 0.485420, 1.088660");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.026052, 0.031133, 0.044173, 0.078512, 0.177506, 0.475401, 1.343354", \
                        "0.026067, 0.031146, 0.044184, 0.078520, 0.177510, 0.475402, 1.343293", \
                        "0.026088, 0.031169, 0.044203, 0.078543, 0.177520, 0.475366, 1.343458", \
                        "0.026102, 0.031183, 0.044218, 0.078550, 0.177523, 0.475380, 1.343458", \
                        "0.029009, 0.034092, 0.046929, 0.080624, 0.178431, 0.475465, 1.343340", \
                        "0.037565, 0.043038, 0.055885, 0.087549, 0.182159, 0.476567, 1.343510", \
                        "0.043564, 0.049671, 0.063732, 0.094960, 0.185830, 0.477340, 1.343810", \
                        "0.050640, 0.057270, 0.073210, 0.106030, 0.192700, 0.478620, 1.344330");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.258592, 0.266185, 0.283724, 0.318765, 0.381781, 0.498417, 0.752091", \
                        "0.262650, 0.270245, 0.287789, 0.322844, 0.385879, 0.502259, 0.755139", \
                        "0.273650, 0.281242, 0.298771, 0.333814, 0.396879, 0.513812, 0.764897", \
                        "0.301468, 0.309061, 0.326580, 0.361601, 0.424650, 0.541718, 0.794576", \
                        "0.369119, 0.376715, 0.394243, 0.429276, 0.492326, 0.609474, 0.863031", \
                        "0.524394, 0.532324, 0.550554, 0.586444, 0.650244, 0.767924, 1.022044", \
                        "0.644939, 0.653579, 0.673539, 0.712589, 0.780349, 0.901019, 1.156189", \
                        "0.804220, 0.813540, 0.835470, 0.878810, 0.952540, 1.079320, 1.338880");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.057434, 0.061222, 0.070395, 0.089842, 0.130398, 0.230195, 0.511123", \
                        "0.057420, 0.061212, 0.070385, 0.089835, 0.130382, 0.230220, 0.511415", \
                        "0.057400, 0.061192, 0.070365, 0.089818, 0.130365, 0.230247, 0.511489", \
                        "0.057365, 0.061155, 0.070328, 0.089791, 0.130384, 0.230269, 0.511539", \
                        "0.057480, 0.061272, 0.070450, 0.089919, 0.130500, 0.230374, 0.511514", \
                        "0.063290, 0.066910, 0.075580, 0.093830, 0.132720, 0.231450, 0.512120", \
                        "0.073160, 0.077060, 0.086250, 0.104530, 0.141660, 0.236330, 0.513930", \
                        "0.084910, 0.089280, 0.099660, 0.119300, 0.155660, 0.247370, 0.519480");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&A2&!A3&S1) | (!A0&A1&A2&!A3&S1) | (A0&!A1&!A2&!A3&!S1) | (A0&!A1&!A2&A3&!S1) | (A0&!A1&A2&!A3&!S1) | (A0&!A1&A2&!A3&S1) | (A0&!A1&A2&A3&!S1) | (A0&A1&A2&!A3&S1)";
            cell_rise ("delay_10x10") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0070306, 0.0119287, 0.0202394, 0.0343400, 0.0582645, 0.0988572, 0.2845877");
                values ("0.186454, 0.192548, 0.206899, 0.219800, 0.239214, 0.269083, 0.316615, 0.394935, 0.526605, 1.132257", \
                        "0.191258, 0.197355, 0.211708, 0.224612, 0.244036, 0.273932, 0.321489, 0.399700, 0.531088, 1.135821", \
                        "0.195966, 0.202063, 0.216417, 0.229322, 0.248748, 0.278652, 0.326235, 0.404564, 0.536278, 1.141206", \
                        "0.203384, 0.209480, 0.223834, 0.236739, 0.256167, 0.286076, 0.333675, 0.412048, 0.543882, 1.145613", \
                        "0.214918, 0.221016, 0.235371, 0.248277, 0.267707, 0.297621, 0.345241, 0.423656, 0.555602, 1.158056", \
                        "0.232359, 0.238457, 0.252813, 0.265719, 0.285149, 0.315063, 0.362679, 0.441064, 0.572918, 1.176178", \
                        "0.290211, 0.296319, 0.310691, 0.323606, 0.343045, 0.372973, 0.420612, 0.499058, 0.630995, 1.234301", \
                        "0.331792, 0.337916, 0.352316, 0.365246, 0.384721, 0.414705, 0.462397, 0.540883, 0.672850, 1.276790", \
                        "0.384580, 0.390728, 0.405171, 0.418128, 0.437609, 0.467574, 0.515254, 0.593774, 0.725804, 1.329284", \
                        "0.539110, 0.545390, 0.560070, 0.573170, 0.592780, 0.622860, 0.670630, 0.749150, 0.881100, 1.484290");
            }
            rise_transition ("delay_10x10") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0070306, 0.0119287, 0.0202394, 0.0343400, 0.0582645, 0.0988572, 0.2845877");
                values ("0.026131, 0.031139, 0.044074, 0.056991, 0.078393, 0.114766, 0.177708, 0.287001, 0.475239, 1.343308", \
                        "0.026130, 0.031139, 0.044073, 0.056990, 0.078385, 0.114765, 0.177711, 0.287001, 0.475252, 1.343220", \
                        "0.026128, 0.031137, 0.044075, 0.056990, 0.078391, 0.114758, 0.177696, 0.287000, 0.475303, 1.343203", \
                        "0.026128, 0.031137, 0.044071, 0.056991, 0.078392, 0.114751, 0.177697, 0.286996, 0.475259, 1.343394", \
                        "0.026125, 0.031137, 0.044071, 0.056989, 0.078386, 0.114761, 0.177708, 0.286998, 0.475275, 1.343391", \
                        "0.026127, 0.031136, 0.044071, 0.056994, 0.078397, 0.114759, 0.177697, 0.286998, 0.475273, 1.343342", \
                        "0.026223, 0.031229, 0.044153, 0.057065, 0.078459, 0.114813, 0.177738, 0.287013, 0.475314, 1.343402", \
                        "0.026339, 0.031355, 0.044277, 0.057203, 0.078597, 0.114957, 0.177879, 0.287107, 0.475345, 1.343250", \
                        "0.026573, 0.031586, 0.044494, 0.057385, 0.078722, 0.115018, 0.177882, 0.287190, 0.475480, 1.343290", \
                        "0.027830, 0.032830, 0.045590, 0.058400, 0.079600, 0.115670, 0.178240, 0.287220, 0.475450, 1.343540");
            }
            cell_fall ("delay_10x10") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0070306, 0.0119287, 0.0202394, 0.0343400, 0.0582645, 0.0988572, 0.2845877");
                values ("0.287589, 0.295257, 0.313018, 0.327998, 0.348507, 0.375886, 0.412185, 0.461174, 0.530113, 0.785331", \
                        "0.291901, 0.299572, 0.317340, 0.332329, 0.352853, 0.380250, 0.416543, 0.465625, 0.534452, 0.789778", \
                        "0.295674, 0.303344, 0.321117, 0.336111, 0.356642, 0.384054, 0.420437, 0.469722, 0.538549, 0.792733", \
                        "0.300976, 0.308652, 0.326427, 0.341425, 0.361963, 0.389377, 0.425942, 0.475181, 0.543822, 0.798366", \
                        "0.308184, 0.315877, 0.333655, 0.348650, 0.369203, 0.396893, 0.433470, 0.482739, 0.551301, 0.804367", \
                        "0.317113, 0.324805, 0.342582, 0.357577, 0.378220, 0.405911, 0.442503, 0.491798, 0.560738, 0.816050", \
                        "0.336591, 0.344285, 0.362066, 0.377237, 0.398034, 0.425747, 0.462357, 0.511668, 0.580627, 0.836421", \
                        "0.346631, 0.354239, 0.371918, 0.386953, 0.407620, 0.435246, 0.471797, 0.521086, 0.590018, 0.845100", \
                        "0.354146, 0.361691, 0.379216, 0.394084, 0.414529, 0.441914, 0.478254, 0.527364, 0.596254, 0.851694", \
                        "0.348620, 0.356140, 0.373610, 0.388420, 0.408790, 0.436070, 0.472300, 0.521320, 0.590050, 0.844980");
            }
            fall_transition ("delay_10x10") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0070306, 0.0119287, 0.0202394, 0.0343400, 0.0582645, 0.0988572, 0.2845877");
                values ("0.059425, 0.063250, 0.072464, 0.080465, 0.091809, 0.107940, 0.131922, 0.170547, 0.231880, 0.512069", \
                        "0.059422, 0.063247, 0.072461, 0.080463, 0.091809, 0.107937, 0.131914, 0.170541, 0.231919, 0.512206", \
                        "0.059422, 0.063247, 0.072462, 0.080464, 0.091808, 0.107947, 0.133095, 0.170553, 0.231805, 0.512216", \
                        "0.059426, 0.063250, 0.072464, 0.080467, 0.091811, 0.107950, 0.133072, 0.170492, 0.231838, 0.512283", \
                        "0.059023, 0.062868, 0.072126, 0.080161, 0.093351, 0.109319, 0.133052, 0.170541, 0.231877, 0.511988", \
                        "0.059020, 0.062865, 0.072123, 0.080157, 0.093334, 0.109299, 0.133034, 0.170459, 0.231921, 0.511966", \
                        "0.059020, 0.062865, 0.072118, 0.082178, 0.093437, 0.109401, 0.133097, 0.170578, 0.231976, 0.512006", \
                        "0.059005, 0.062945, 0.072463, 0.080712, 0.092327, 0.108688, 0.132716, 0.170335, 0.231840, 0.511864", \
                        "0.058056, 0.061953, 0.071393, 0.079609, 0.091227, 0.107621, 0.131845, 0.169805, 0.231630, 0.512460", \
                        "0.057690, 0.061580, 0.070990, 0.079190, 0.090810, 0.107240, 0.131490, 0.169440, 0.231020, 0.512170");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S0) | (!A0&!A1&A2&!A3&!S0) | (!A0&!A1&A2&A3&!S0) | (!A0&!A1&A2&A3&S0) | (!A0&A1&A2&!A3&!S0) | (!A0&A1&A2&A3&!S0) | (A0&!A1&!A2&A3&S0) | (A0&!A1&A2&A3&S0)";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.083533, 0.089551, 0.103792, 0.136105, 0.166119, 0.213935, 0.424671, 1.027857", \
                        "0.087620, 0.093640, 0.107883, 0.140207, 0.170241, 0.218059, 0.428605, 1.032311", \
                        "0.096890, 0.102908, 0.117149, 0.149443, 0.179453, 0.227287, 0.438225, 1.041563", \
                        "0.118115, 0.124059, 0.138156, 0.170232, 0.200128, 0.247898, 0.458805, 1.060578", \
                        "0.151118, 0.157481, 0.172118, 0.204696, 0.234857, 0.282812, 0.493761, 1.097371", \
                        "0.183031, 0.190593, 0.207977, 0.243220, 0.273925, 0.322028, 0.533484, 1.137244", \
                        "0.193359, 0.201479, 0.220659, 0.259249, 0.291039, 0.339519, 0.550439, 1.154469", \
                        "0.194590, 0.203230, 0.224230, 0.267320, 0.301480, 0.351090, 0.561760, 1.165460");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.025656, 0.030680, 0.043630, 0.077936, 0.114324, 0.177318, 0.475120, 1.343332", \
                        "0.025653, 0.030678, 0.043628, 0.077942, 0.114324, 0.177324, 0.475129, 1.343255", \
                        "0.025609, 0.030633, 0.043586, 0.077919, 0.114318, 0.177318, 0.475061, 1.343162", \
                        "0.025500, 0.030511, 0.043507, 0.077909, 0.114307, 0.177314, 0.475111, 1.343271", \
                        "0.030050, 0.034692, 0.046806, 0.080293, 0.116227, 0.178586, 0.475255, 1.343237", \
                        "0.039654, 0.044946, 0.057096, 0.087241, 0.120847, 0.181511, 0.476806, 1.343400", \
                        "0.045980, 0.051760, 0.065190, 0.094780, 0.126400, 0.184620, 0.477510, 1.344200", \
                        "0.053850, 0.059960, 0.075030, 0.105910, 0.135790, 0.190720, 0.478160, 1.344800");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.143040, 0.150113, 0.166635, 0.200199, 0.226362, 0.261396, 0.376315, 0.628027", \
                        "0.147497, 0.154552, 0.171057, 0.204625, 0.230816, 0.265814, 0.380355, 0.631162", \
                        "0.158549, 0.165576, 0.182013, 0.215511, 0.241680, 0.276686, 0.391600, 0.640242", \
                        "0.183744, 0.190704, 0.207004, 0.240298, 0.266390, 0.301359, 0.416573, 0.668761", \
                        "0.235949, 0.242764, 0.258459, 0.290731, 0.316345, 0.350954, 0.465779, 0.718289", \
                        "0.319781, 0.327780, 0.346612, 0.384790, 0.413766, 0.450984, 0.569034, 0.822714", \
                        "0.381359, 0.389759, 0.409799, 0.451489, 0.483779, 0.525019, 0.648069, 0.905339", \
                        "0.468420, 0.477080, 0.497960, 0.542340, 0.577600, 0.623330, 0.755080, 1.015370");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.049116, 0.053252, 0.063222, 0.084155, 0.101406, 0.126581, 0.227847, 0.510173", \
                        "0.049041, 0.053181, 0.063155, 0.084087, 0.101333, 0.126521, 0.227702, 0.510133", \
                        "0.048782, 0.052933, 0.062937, 0.083902, 0.101148, 0.126296, 0.227570, 0.509898", \
                        "0.047912, 0.052109, 0.062221, 0.083387, 0.100722, 0.125984, 0.227136, 0.509329", \
                        "0.047849, 0.051615, 0.060988, 0.081561, 0.099050, 0.124611, 0.226455, 0.508815", \
                        "0.059426, 0.064249, 0.075662, 0.097511, 0.113582, 0.136304, 0.232380, 0.511460", \
                        "0.063480, 0.069010, 0.082410, 0.108550, 0.126920, 0.150040, 0.241300, 0.516820", \
                        "0.067090, 0.073100, 0.087960, 0.118260, 0.140090, 0.166190, 0.254570, 0.523430");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&A1&!A2&!A3&S0) | (!A0&A1&A2&!A3&S0) | (A0&!A1&!A2&!A3&!S0) | (A0&!A1&!A2&A3&!S0) | (A0&A1&!A2&!A3&!S0) | (A0&A1&!A2&!A3&S0) | (A0&A1&!A2&A3&!S0) | (A0&A1&A2&!A3&S0)";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2291169, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0024422, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.111967, 0.117904, 0.123498, 0.131963, 0.163912, 0.241277, 0.451779, 1.055957", \
                        "0.117068, 0.123006, 0.128602, 0.137067, 0.169032, 0.246452, 0.456754, 1.059571", \
                        "0.129889, 0.135827, 0.141424, 0.149891, 0.181866, 0.259352, 0.470108, 1.071163", \
                        "0.158291, 0.164230, 0.169827, 0.178296, 0.210283, 0.287808, 0.498822, 1.102258", \
                        "0.179970, 0.185919, 0.191523, 0.200001, 0.232000, 0.309526, 0.520481, 1.123415", \
                        "0.192513, 0.198420, 0.204005, 0.212470, 0.244462, 0.321990, 0.532970, 1.136959", \
                        "0.206436, 0.212351, 0.217924, 0.226361, 0.258255, 0.335773, 0.546774, 1.150951", \
                        "0.281350, 0.287281, 0.292871, 0.301330, 0.333266, 0.410657, 0.621434, 1.226504", \
                        "0.413540, 0.419520, 0.425150, 0.433660, 0.465710, 0.543250, 0.754060, 1.357780");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2291169, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0024422, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.025433, 0.030419, 0.035367, 0.043309, 0.077637, 0.177227, 0.475157, 1.343222", \
                        "0.025431, 0.030419, 0.035368, 0.043309, 0.077638, 0.177204, 0.475167, 1.343150", \
                        "0.025433, 0.030419, 0.035367, 0.043308, 0.077631, 0.177225, 0.475165, 1.343294", \
                        "0.025447, 0.030434, 0.035380, 0.043321, 0.077647, 0.177207, 0.475158, 1.343195", \
                        "0.025462, 0.030451, 0.035394, 0.043339, 0.077657, 0.177245, 0.475126, 1.343239", \
                        "0.025282, 0.030290, 0.035264, 0.043243, 0.077660, 0.177248, 0.475129, 1.343248", \
                        "0.025296, 0.030282, 0.035213, 0.043143, 0.077547, 0.177258, 0.475179, 1.343271", \
                        "0.025615, 0.030560, 0.035511, 0.043459, 0.077729, 0.177063, 0.474976, 1.343370", \
                        "0.026610, 0.031530, 0.036440, 0.044280, 0.078380, 0.177530, 0.474980, 1.343000");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2291169, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0024422, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.136375, 0.143919, 0.150980, 0.161378, 0.196320, 0.259190, 0.375746, 0.629281", \
                        "0.140792, 0.148348, 0.155415, 0.165821, 0.200711, 0.263129, 0.378595, 0.627227", \
                        "0.148682, 0.156205, 0.163242, 0.173603, 0.208407, 0.271007, 0.386945, 0.631269", \
                        "0.167459, 0.174688, 0.181465, 0.191477, 0.225369, 0.287034, 0.403554, 0.657536", \
                        "0.187425, 0.194217, 0.200625, 0.210165, 0.242974, 0.303799, 0.419846, 0.670775", \
                        "0.201580, 0.207874, 0.213874, 0.222898, 0.254529, 0.314448, 0.429683, 0.681110", \
                        "0.214057, 0.220158, 0.225898, 0.234456, 0.264673, 0.323473, 0.438201, 0.691104", \
                        "0.220971, 0.227018, 0.232720, 0.241242, 0.271209, 0.329330, 0.443244, 0.696824", \
                        "0.189030, 0.195100, 0.200820, 0.209370, 0.239430, 0.297730, 0.411990, 0.664370");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2291169, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0024422, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.055976, 0.059800, 0.063489, 0.069033, 0.088653, 0.129688, 0.230084, 0.511229", \
                        "0.055859, 0.059692, 0.063385, 0.068936, 0.088582, 0.129666, 0.230029, 0.511281", \
                        "0.054857, 0.058751, 0.062499, 0.068130, 0.088007, 0.129327, 0.229891, 0.510818", \
                        "0.049847, 0.054037, 0.058046, 0.064032, 0.084845, 0.127149, 0.228441, 0.510908", \
                        "0.044011, 0.048604, 0.052964, 0.059427, 0.081536, 0.125197, 0.227732, 0.510107", \
                        "0.041346, 0.045692, 0.049918, 0.056370, 0.078969, 0.123750, 0.227001, 0.510056", \
                        "0.042865, 0.046427, 0.050054, 0.055798, 0.077286, 0.122301, 0.226340, 0.509823", \
                        "0.044002, 0.047445, 0.050930, 0.056413, 0.077161, 0.121284, 0.224368, 0.508590", \
                        "0.044220, 0.047700, 0.051200, 0.056660, 0.077460, 0.121850, 0.225480, 0.508470");
            }
        }
    }
}
