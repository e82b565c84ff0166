/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__a221oi_1.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__a221oi_1") {
    area : 8.758400;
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
    pin ("A1") {
        direction : "input";
        capacitance : 0.0023319;
        rise_capacitance : 0.0024828;
        fall_capacitance : 0.0021809;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0022917;
        rise_capacitance : 0.0024264;
        fall_capacitance : 0.0021571;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.0023721;
        rise_capacitance : 0.0025598;
        fall_capacitance : 0.0021844;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.0022958;
        rise_capacitance : 0.0024760;
        fall_capacitance : 0.0021155;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C1") {
        direction : "input";
        capacitance : 0.0023323;
        rise_capacitance : 0.0025293;
        fall_capacitance : 0.0021353;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        max_capacitance : 0.0411752;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.166230, 0.176686, 0.198299, 0.242687, 0.333801, 0.522725, 0.927892", \
                        "0.169122, 0.179638, 0.201419, 0.246163, 0.337845, 0.526703, 0.932591", \
                        "0.178359, 0.188811, 0.210512, 0.255286, 0.347421, 0.537581, 0.941933", \
                        "0.200360, 0.210699, 0.232159, 0.276578, 0.368491, 0.558770, 0.965528", \
                        "0.246482, 0.256942, 0.278384, 0.322499, 0.413812, 0.603413, 1.009471", \
                        "0.325308, 0.338003, 0.363502, 0.413741, 0.511414, 0.701994, 1.104484", \
                        "0.453200, 0.470620, 0.505080, 0.570860, 0.691840, 0.911810, 1.322580");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.133486, 0.147288, 0.176125, 0.236176, 0.361204, 0.621604, 1.205512", \
                        "0.133506, 0.147307, 0.176134, 0.236185, 0.361196, 0.621595, 1.205552", \
                        "0.133534, 0.147334, 0.176151, 0.236177, 0.361213, 0.621605, 1.205495", \
                        "0.133662, 0.147450, 0.176219, 0.236205, 0.361207, 0.621514, 1.205454", \
                        "0.140078, 0.153138, 0.180589, 0.238526, 0.361525, 0.621616, 1.205568", \
                        "0.172925, 0.185726, 0.212274, 0.267014, 0.380650, 0.628968, 1.205600", \
                        "0.253700, 0.267360, 0.295330, 0.351850, 0.465330, 0.697070, 1.236230");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.027465, 0.030147, 0.035646, 0.046609, 0.067805, 0.109453, 0.191628", \
                        "0.031923, 0.034549, 0.039977, 0.050807, 0.071871, 0.113292, 0.195511", \
                        "0.043568, 0.045906, 0.050726, 0.060887, 0.081562, 0.122526, 0.204485", \
                        "0.062613, 0.065930, 0.072341, 0.084186, 0.104918, 0.144719, 0.225995", \
                        "0.084587, 0.089297, 0.098460, 0.115496, 0.145356, 0.195113, 0.277551", \
                        "0.100385, 0.107121, 0.120326, 0.145102, 0.189124, 0.262701, 0.379768", \
                        "0.085160, 0.094830, 0.113890, 0.149920, 0.214440, 0.323770, 0.499220");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.038598, 0.041624, 0.043710, 0.056981, 0.082944, 0.134828, 0.241704", \
                        "0.037719, 0.036072, 0.042905, 0.056417, 0.082680, 0.134848, 0.241595", \
                        "0.035832, 0.038524, 0.044199, 0.056237, 0.081682, 0.134366, 0.240670", \
                        "0.050357, 0.052899, 0.057935, 0.067273, 0.088029, 0.135421, 0.240411", \
                        "0.076755, 0.080181, 0.086799, 0.099152, 0.121476, 0.161540, 0.250940", \
                        "0.121587, 0.126636, 0.136374, 0.154258, 0.185631, 0.238605, 0.327550", \
                        "0.199230, 0.206860, 0.221520, 0.248410, 0.295000, 0.372100, 0.495360");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.181910, 0.191795, 0.212308, 0.254712, 0.341662, 0.522959, 0.916180", \
                        "0.185700, 0.195642, 0.216295, 0.258894, 0.346575, 0.527229, 0.920664", \
                        "0.195853, 0.205791, 0.226451, 0.269136, 0.357187, 0.539489, 0.930503", \
                        "0.218333, 0.228227, 0.248787, 0.291347, 0.379393, 0.561757, 0.955548", \
                        "0.264985, 0.274882, 0.295381, 0.337768, 0.425520, 0.607597, 1.000861", \
                        "0.349303, 0.360947, 0.384538, 0.431619, 0.524334, 0.707054, 1.097134", \
                        "0.490040, 0.505540, 0.536570, 0.596760, 0.709810, 0.918960, 1.315940");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.147753, 0.161058, 0.188861, 0.246717, 0.367156, 0.617945, 1.184433", \
                        "0.147757, 0.161063, 0.188864, 0.246718, 0.367156, 0.617922, 1.184543", \
                        "0.147761, 0.161070, 0.188866, 0.246708, 0.367157, 0.617873, 1.184625", \
                        "0.147806, 0.161116, 0.188895, 0.246722, 0.367150, 0.617964, 1.184614", \
                        "0.152442, 0.165222, 0.191994, 0.248237, 0.367321, 0.617988, 1.184547", \
                        "0.182451, 0.194884, 0.220666, 0.273624, 0.384505, 0.624685, 1.184660", \
                        "0.259930, 0.273220, 0.300310, 0.355050, 0.465110, 0.689680, 1.214780");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.031841, 0.034515, 0.040035, 0.050887, 0.072125, 0.113380, 0.195570", \
                        "0.036052, 0.038740, 0.044235, 0.055108, 0.076183, 0.117074, 0.199499", \
                        "0.046082, 0.048635, 0.053859, 0.064437, 0.085420, 0.126544, 0.207959", \
                        "0.064169, 0.067322, 0.073461, 0.085009, 0.106327, 0.147232, 0.228999", \
                        "0.087561, 0.091975, 0.100552, 0.116451, 0.144367, 0.191973, 0.276304", \
                        "0.106874, 0.113310, 0.125873, 0.149356, 0.190696, 0.259513, 0.369346", \
                        "0.097760, 0.107200, 0.125740, 0.160640, 0.222750, 0.326880, 0.491640");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.039039, 0.041976, 0.043967, 0.057028, 0.082984, 0.134451, 0.241469", \
                        "0.038462, 0.036896, 0.043515, 0.056704, 0.082630, 0.134603, 0.241621", \
                        "0.035050, 0.037948, 0.043998, 0.056479, 0.081996, 0.134223, 0.241017", \
                        "0.045431, 0.047913, 0.052993, 0.063243, 0.085879, 0.134946, 0.240817", \
                        "0.068233, 0.071119, 0.076874, 0.088041, 0.109540, 0.152003, 0.247578", \
                        "0.108591, 0.112660, 0.120641, 0.135735, 0.163065, 0.211685, 0.300658", \
                        "0.178700, 0.184730, 0.196560, 0.218720, 0.258120, 0.324870, 0.436110");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.144953, 0.155537, 0.177365, 0.222165, 0.314046, 0.504420, 0.904604", \
                        "0.147409, 0.158047, 0.180038, 0.225180, 0.317629, 0.507968, 0.908924", \
                        "0.156189, 0.166756, 0.188660, 0.233826, 0.326726, 0.518187, 0.918215", \
                        "0.178704, 0.189154, 0.210816, 0.255622, 0.348286, 0.540054, 0.941658", \
                        "0.229706, 0.240858, 0.262845, 0.307569, 0.399808, 0.591063, 0.992611", \
                        "0.318239, 0.332780, 0.361463, 0.416331, 0.518964, 0.712104, 1.113554", \
                        "0.471200, 0.491190, 0.530760, 0.606010, 0.741680, 0.977040, 1.397530");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.135356, 0.149361, 0.178630, 0.239661, 0.366840, 0.631896, 1.205425", \
                        "0.135366, 0.149370, 0.178634, 0.239662, 0.366841, 0.631980, 1.205386", \
                        "0.135366, 0.149376, 0.178638, 0.239664, 0.366850, 0.631979, 1.205536", \
                        "0.135581, 0.149554, 0.178748, 0.239687, 0.366846, 0.631988, 1.205558", \
                        "0.148088, 0.160703, 0.187475, 0.244712, 0.367534, 0.632003, 1.205377", \
                        "0.196564, 0.209456, 0.235787, 0.288572, 0.397112, 0.642411, 1.205590", \
                        "0.284800, 0.300710, 0.332550, 0.394460, 0.511700, 0.736830, 1.247190");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.027413, 0.029726, 0.034391, 0.043717, 0.062378, 0.100762, 0.179033", \
                        "0.031518, 0.033811, 0.038457, 0.047779, 0.066407, 0.104670, 0.183194", \
                        "0.041503, 0.043790, 0.048180, 0.057317, 0.075915, 0.113940, 0.192292", \
                        "0.055837, 0.059157, 0.065583, 0.077447, 0.098184, 0.135995, 0.213807", \
                        "0.069135, 0.074080, 0.083684, 0.101442, 0.132348, 0.183166, 0.264900", \
                        "0.070804, 0.078120, 0.092388, 0.118936, 0.165450, 0.241943, 0.361706", \
                        "0.032690, 0.043510, 0.064640, 0.104130, 0.173540, 0.288360, 0.468840");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.031759, 0.034380, 0.039858, 0.051297, 0.075316, 0.125437, 0.229964", \
                        "0.031101, 0.033817, 0.039467, 0.051154, 0.075296, 0.125217, 0.229599", \
                        "0.034270, 0.036480, 0.041279, 0.051810, 0.075086, 0.125085, 0.230371", \
                        "0.048781, 0.051056, 0.055678, 0.064589, 0.083582, 0.128049, 0.230362", \
                        "0.076120, 0.079227, 0.085393, 0.097190, 0.118947, 0.158078, 0.244307", \
                        "0.123931, 0.128486, 0.137450, 0.154383, 0.184801, 0.237035, 0.324828", \
                        "0.209210, 0.215990, 0.229250, 0.254120, 0.298360, 0.373150, 0.494570");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.160873, 0.170751, 0.191253, 0.233635, 0.320582, 0.501614, 0.886616", \
                        "0.164309, 0.174245, 0.194879, 0.237441, 0.325047, 0.505519, 0.890726", \
                        "0.174374, 0.184305, 0.204952, 0.247606, 0.335582, 0.517408, 0.900835", \
                        "0.198960, 0.208853, 0.229406, 0.271940, 0.359921, 0.542119, 0.927148", \
                        "0.255568, 0.265550, 0.286153, 0.328660, 0.416515, 0.598587, 0.983851", \
                        "0.361559, 0.374704, 0.400892, 0.451594, 0.547254, 0.730264, 1.115744", \
                        "0.540800, 0.559290, 0.596110, 0.666740, 0.795520, 1.020160, 1.422200");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.147744, 0.161051, 0.188851, 0.246714, 0.367119, 0.617878, 1.164156", \
                        "0.147744, 0.161053, 0.188857, 0.246716, 0.367135, 0.617970, 1.164192", \
                        "0.147736, 0.161054, 0.188858, 0.246707, 0.367132, 0.617947, 1.164148", \
                        "0.147782, 0.161102, 0.188886, 0.246711, 0.367159, 0.617972, 1.164167", \
                        "0.156691, 0.168959, 0.194819, 0.249735, 0.367383, 0.617893, 1.163976", \
                        "0.205518, 0.217591, 0.242238, 0.290820, 0.394428, 0.626710, 1.164150", \
                        "0.299790, 0.314920, 0.345080, 0.403450, 0.513560, 0.723300, 1.205550");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.030924, 0.033235, 0.037902, 0.047173, 0.065924, 0.104038, 0.182280", \
                        "0.034933, 0.037242, 0.041926, 0.051299, 0.069985, 0.107866, 0.186539", \
                        "0.043750, 0.046071, 0.050714, 0.060058, 0.078964, 0.117084, 0.195032", \
                        "0.057737, 0.060812, 0.066793, 0.077986, 0.098505, 0.137240, 0.215565", \
                        "0.072168, 0.076759, 0.085674, 0.102115, 0.130745, 0.178695, 0.261345", \
                        "0.075224, 0.082203, 0.095795, 0.120948, 0.164725, 0.236170, 0.348210", \
                        "0.037100, 0.047740, 0.068470, 0.106980, 0.174120, 0.283940, 0.454220");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.031759, 0.034375, 0.039853, 0.051303, 0.075341, 0.125564, 0.230237", \
                        "0.031493, 0.034137, 0.039687, 0.051218, 0.075208, 0.125237, 0.229666", \
                        "0.033091, 0.035493, 0.040610, 0.051644, 0.075040, 0.125388, 0.230204", \
                        "0.043395, 0.045604, 0.050223, 0.059711, 0.080551, 0.127223, 0.230282", \
                        "0.066709, 0.069391, 0.074791, 0.085486, 0.106317, 0.147068, 0.239732", \
                        "0.109050, 0.112840, 0.120370, 0.134855, 0.161480, 0.209114, 0.296843", \
                        "0.184440, 0.189950, 0.200860, 0.221760, 0.259630, 0.325000, 0.434090");
            }
        }
        timing () {
            related_pin : "C1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.118443, 0.128475, 0.149229, 0.192018, 0.279441, 0.460944, 0.857203", \
                        "0.120840, 0.130896, 0.151743, 0.194670, 0.282805, 0.463751, 0.860448", \
                        "0.129365, 0.139343, 0.160079, 0.202940, 0.291327, 0.473736, 0.868701", \
                        "0.152990, 0.162787, 0.183207, 0.225614, 0.313546, 0.495877, 0.892678", \
                        "0.213120, 0.222799, 0.241952, 0.282761, 0.369421, 0.550423, 0.947441", \
                        "0.319043, 0.332620, 0.359573, 0.411150, 0.505434, 0.685644, 1.079044", \
                        "0.490540, 0.509150, 0.546430, 0.618540, 0.751030, 0.988330, 1.394330");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.146843, 0.160360, 0.188452, 0.246578, 0.367142, 0.617954, 1.205459", \
                        "0.146566, 0.160152, 0.188332, 0.246535, 0.367141, 0.617972, 1.205523", \
                        "0.145643, 0.159432, 0.187908, 0.246401, 0.367113, 0.617980, 1.205516", \
                        "0.143102, 0.156591, 0.185000, 0.245137, 0.367006, 0.617932, 1.205496", \
                        "0.160046, 0.171763, 0.196517, 0.249680, 0.365656, 0.617853, 1.205408", \
                        "0.211991, 0.226021, 0.253791, 0.306649, 0.406164, 0.645036, 1.205230", \
                        "0.297840, 0.316530, 0.353270, 0.422370, 0.546250, 0.779020, 1.265030");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.016448, 0.017910, 0.020879, 0.027013, 0.039431, 0.066179, 0.120184", \
                        "0.020824, 0.022274, 0.025291, 0.031482, 0.044059, 0.070501, 0.124476", \
                        "0.027956, 0.030133, 0.034225, 0.041571, 0.054364, 0.080606, 0.134721", \
                        "0.035081, 0.038403, 0.044716, 0.055903, 0.074594, 0.104022, 0.157547", \
                        "0.037616, 0.042658, 0.052290, 0.069480, 0.098225, 0.143373, 0.211597", \
                        "0.023585, 0.031174, 0.045678, 0.071741, 0.115508, 0.184747, 0.289096", \
                        "-0.037320, -0.026230, -0.004840, 0.034360, 0.100530, 0.205790, 0.365380");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.018391, 0.020310, 0.024279, 0.032596, 0.049737, 0.085053, 0.158712", \
                        "0.019480, 0.021132, 0.024735, 0.032560, 0.049749, 0.084613, 0.158942", \
                        "0.027036, 0.028139, 0.030740, 0.036941, 0.051399, 0.084923, 0.158523", \
                        "0.043344, 0.044900, 0.048101, 0.054526, 0.066402, 0.093977, 0.160700", \
                        "0.071959, 0.074083, 0.078471, 0.087215, 0.103655, 0.133054, 0.186008", \
                        "0.122926, 0.125790, 0.131795, 0.143996, 0.167267, 0.208234, 0.276672", \
                        "0.217700, 0.221550, 0.229710, 0.246500, 0.279070, 0.337650, 0.435370");
            }
        }
    }
}
