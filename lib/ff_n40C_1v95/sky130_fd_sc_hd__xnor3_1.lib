/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__xnor3_1.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__xnor3_1") {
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
    pin ("A") {
        direction : "input";
        capacitance : 0.0022741;
        rise_capacitance : 0.0023791;
        fall_capacitance : 0.0021690;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0056086;
        rise_capacitance : 0.0057553;
        fall_capacitance : 0.0054618;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C") {
        direction : "input";
        capacitance : 0.0037373;
        rise_capacitance : 0.0038952;
        fall_capacitance : 0.0035795;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)";
        max_capacitance : 0.1398381;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!B&C) | (B&!C)";
            cell_rise ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0083618, 0.0213832, 0.0341949, 0.0546827, 0.1398381");
                values ("0.122225, 0.129968, 0.136907, 0.147175, 0.185069, 0.273367, 0.358501, 0.494178, 1.056887", \
                        "0.126344, 0.134089, 0.141030, 0.151301, 0.189220, 0.277592, 0.362615, 0.498079, 1.062241", \
                        "0.135868, 0.143613, 0.150556, 0.160830, 0.198758, 0.287185, 0.372242, 0.507823, 1.072693", \
                        "0.156330, 0.164075, 0.171016, 0.181285, 0.219189, 0.307592, 0.392699, 0.528406, 1.092428", \
                        "0.190454, 0.198442, 0.205556, 0.216020, 0.254278, 0.342719, 0.427820, 0.563540, 1.127841", \
                        "0.210580, 0.218918, 0.226286, 0.237050, 0.275917, 0.364758, 0.449883, 0.585552, 1.148740", \
                        "0.229855, 0.238844, 0.246685, 0.257991, 0.297929, 0.387281, 0.472474, 0.608214, 1.171504", \
                        "0.243929, 0.253929, 0.262559, 0.274819, 0.316669, 0.407009, 0.492219, 0.627919, 1.191249", \
                        "0.246350, 0.257610, 0.267310, 0.280990, 0.326100, 0.418320, 0.503710, 0.639310, 1.202770");
            }
            rise_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0083618, 0.0213832, 0.0341949, 0.0546827, 0.1398381");
                values ("0.027779, 0.035404, 0.042581, 0.053723, 0.099129, 0.217825, 0.337206, 0.529630, 1.331814", \
                        "0.027783, 0.035407, 0.042585, 0.053725, 0.099137, 0.217850, 0.337194, 0.529645, 1.331880", \
                        "0.027794, 0.035420, 0.042597, 0.053745, 0.099158, 0.217855, 0.337193, 0.529614, 1.331925", \
                        "0.027841, 0.035471, 0.042651, 0.053808, 0.099215, 0.217847, 0.337187, 0.529614, 1.331899", \
                        "0.029248, 0.036890, 0.044049, 0.055142, 0.100145, 0.218177, 0.337313, 0.529609, 1.331898", \
                        "0.031083, 0.038773, 0.045928, 0.056956, 0.101604, 0.218925, 0.337674, 0.529758, 1.331941", \
                        "0.034274, 0.042066, 0.049237, 0.060127, 0.103982, 0.220022, 0.338332, 0.530066, 1.331910", \
                        "0.038920, 0.047200, 0.054480, 0.065390, 0.108120, 0.221830, 0.339200, 0.530560, 1.332190", \
                        "0.044710, 0.053880, 0.061770, 0.073090, 0.114980, 0.225140, 0.340840, 0.531100, 1.332360");
            }
            cell_fall ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0083618, 0.0213832, 0.0341949, 0.0546827, 0.1398381");
                values ("0.207970, 0.218641, 0.227316, 0.238862, 0.272776, 0.329231, 0.373139, 0.436086, 0.664617", \
                        "0.212622, 0.223293, 0.231969, 0.243515, 0.277445, 0.334139, 0.378182, 0.440425, 0.668768", \
                        "0.224209, 0.234882, 0.243554, 0.255100, 0.289033, 0.345787, 0.389943, 0.452252, 0.679194", \
                        "0.252041, 0.262715, 0.271381, 0.282913, 0.316819, 0.373592, 0.417805, 0.480238, 0.708647", \
                        "0.316490, 0.327266, 0.335998, 0.347596, 0.381613, 0.438479, 0.482781, 0.545344, 0.774991", \
                        "0.370152, 0.381600, 0.390790, 0.402883, 0.437785, 0.495225, 0.539723, 0.602462, 0.832190", \
                        "0.439174, 0.451414, 0.461194, 0.474484, 0.511934, 0.571464, 0.616704, 0.679964, 0.910014", \
                        "0.526109, 0.540039, 0.551319, 0.565969, 0.606649, 0.669819, 0.716629, 0.781339, 1.013289", \
                        "0.636210, 0.651710, 0.664680, 0.681800, 0.728610, 0.796900, 0.845720, 0.912580, 1.147730");
            }
            fall_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0083618, 0.0213832, 0.0341949, 0.0546827, 0.1398381");
                values ("0.055127, 0.059393, 0.062702, 0.067154, 0.083041, 0.123576, 0.163752, 0.227543, 0.498651", \
                        "0.055125, 0.059389, 0.062699, 0.067153, 0.083050, 0.123588, 0.163759, 0.227599, 0.498609", \
                        "0.055126, 0.059379, 0.062691, 0.067147, 0.083054, 0.123588, 0.163661, 0.227593, 0.498253", \
                        "0.055121, 0.059367, 0.062685, 0.067155, 0.083087, 0.123617, 0.163775, 0.227585, 0.498542", \
                        "0.056348, 0.060557, 0.063817, 0.068191, 0.083789, 0.123922, 0.163898, 0.227713, 0.498641", \
                        "0.061537, 0.065633, 0.068711, 0.072670, 0.086713, 0.125309, 0.164824, 0.228398, 0.498910", \
                        "0.067199, 0.071462, 0.074646, 0.081782, 0.094100, 0.129950, 0.168190, 0.230610, 0.499760", \
                        "0.078750, 0.083690, 0.087280, 0.091580, 0.106050, 0.138110, 0.174990, 0.236330, 0.502000", \
                        "0.092110, 0.098390, 0.102850, 0.108050, 0.120530, 0.149090, 0.183500, 0.245170, 0.507650");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!B&!C) | (B&C)";
            cell_rise ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.228793, 0.237071, 0.244422, 0.255197, 0.270985, 0.294335, 0.383571, 0.605174, 1.170667", \
                        "0.233367, 0.241647, 0.248998, 0.259776, 0.275569, 0.298928, 0.388422, 0.609473, 1.175721", \
                        "0.237876, 0.246156, 0.253507, 0.264286, 0.280081, 0.303445, 0.392962, 0.614030, 1.180586", \
                        "0.244999, 0.253279, 0.260630, 0.271410, 0.287207, 0.310573, 0.400115, 0.621376, 1.186073", \
                        "0.273498, 0.281776, 0.289127, 0.299910, 0.315711, 0.339083, 0.428672, 0.650317, 1.217288", \
                        "0.338278, 0.346562, 0.353919, 0.364708, 0.380515, 0.403893, 0.493472, 0.714817, 1.278991", \
                        "0.452104, 0.460434, 0.467834, 0.478674, 0.494524, 0.517934, 0.607554, 0.829004, 1.393184", \
                        "0.533789, 0.542189, 0.549629, 0.560519, 0.576429, 0.599899, 0.689559, 0.910969, 1.475979", \
                        "0.639590, 0.648080, 0.655590, 0.666570, 0.682570, 0.706120, 0.795900, 1.017290, 1.581650");
            }
            rise_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.030240, 0.038065, 0.045358, 0.056599, 0.074124, 0.101930, 0.219833, 0.530487, 1.332134", \
                        "0.030240, 0.038066, 0.045359, 0.056600, 0.074128, 0.101929, 0.219808, 0.530455, 1.332211", \
                        "0.030241, 0.038067, 0.045360, 0.056596, 0.074130, 0.101930, 0.219829, 0.530508, 1.332214", \
                        "0.030239, 0.038066, 0.045360, 0.056600, 0.074132, 0.101931, 0.219810, 0.530482, 1.332280", \
                        "0.030248, 0.038074, 0.045367, 0.056603, 0.074132, 0.101945, 0.219845, 0.530493, 1.332257", \
                        "0.030288, 0.038117, 0.045410, 0.056653, 0.074182, 0.101976, 0.219873, 0.530514, 1.332225", \
                        "0.030609, 0.038450, 0.045760, 0.057000, 0.074490, 0.102250, 0.219970, 0.530560, 1.332280", \
                        "0.030990, 0.038800, 0.046130, 0.057360, 0.074850, 0.102570, 0.220110, 0.530520, 1.332260", \
                        "0.031560, 0.039400, 0.046690, 0.057930, 0.075390, 0.103060, 0.220400, 0.530510, 1.332130");
            }
            cell_fall ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.212405, 0.222629, 0.231055, 0.242574, 0.257700, 0.277164, 0.335385, 0.444095, 0.674624", \
                        "0.216696, 0.226921, 0.235357, 0.246878, 0.262011, 0.281493, 0.339786, 0.448434, 0.679896", \
                        "0.220741, 0.230966, 0.239438, 0.250960, 0.266097, 0.285584, 0.343986, 0.452917, 0.683540", \
                        "0.227042, 0.237253, 0.245751, 0.257275, 0.272417, 0.291913, 0.350344, 0.459224, 0.690323", \
                        "0.248570, 0.258784, 0.267281, 0.278804, 0.293945, 0.313441, 0.371884, 0.480623, 0.710378", \
                        "0.278863, 0.289089, 0.297590, 0.309119, 0.324265, 0.343773, 0.402264, 0.511230, 0.743805", \
                        "0.308439, 0.318642, 0.327127, 0.338633, 0.353754, 0.373247, 0.431740, 0.540674, 0.771784", \
                        "0.316669, 0.326949, 0.335409, 0.346799, 0.361889, 0.381379, 0.439889, 0.548849, 0.779889", \
                        "0.313380, 0.323710, 0.332220, 0.343660, 0.358590, 0.377980, 0.436540, 0.545540, 0.776850");
            }
            fall_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0349964, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0020447, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.049106, 0.054177, 0.058330, 0.064275, 0.072255, 0.083491, 0.126303, 0.230826, 0.500196", \
                        "0.049105, 0.054175, 0.058328, 0.064275, 0.072257, 0.083496, 0.126322, 0.230806, 0.500374", \
                        "0.049106, 0.054177, 0.058331, 0.064275, 0.072255, 0.083496, 0.126303, 0.230789, 0.500382", \
                        "0.048279, 0.053873, 0.058335, 0.064282, 0.072266, 0.083506, 0.126326, 0.230849, 0.500437", \
                        "0.048295, 0.053891, 0.058358, 0.064307, 0.072298, 0.083538, 0.126306, 0.230713, 0.500400", \
                        "0.048462, 0.054056, 0.058519, 0.064466, 0.072444, 0.083678, 0.126410, 0.230911, 0.500505", \
                        "0.048480, 0.054074, 0.058547, 0.064518, 0.072512, 0.083734, 0.126431, 0.231013, 0.499980", \
                        "0.049830, 0.054920, 0.058960, 0.064420, 0.072670, 0.083880, 0.126500, 0.230900, 0.499980", \
                        "0.050460, 0.055550, 0.059570, 0.065000, 0.072410, 0.084140, 0.126680, 0.230860, 0.499920");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&C) | (A&!C)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.103341, 0.111062, 0.128216, 0.166123, 0.254472, 0.475587, 1.039557", \
                        "0.106829, 0.114551, 0.131709, 0.169629, 0.258158, 0.478807, 1.041051", \
                        "0.115767, 0.123480, 0.140622, 0.178514, 0.267080, 0.487636, 1.049933", \
                        "0.136179, 0.143855, 0.160930, 0.198705, 0.287185, 0.508248, 1.069448", \
                        "0.168025, 0.176071, 0.193665, 0.231967, 0.320671, 0.541676, 1.105131", \
                        "0.199942, 0.209361, 0.228823, 0.268578, 0.357816, 0.579324, 1.142664", \
                        "0.206839, 0.217449, 0.239039, 0.280819, 0.370719, 0.591959, 1.155619", \
                        "0.198790, 0.210750, 0.235110, 0.280590, 0.372150, 0.593170, 1.157040");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.027635, 0.035224, 0.053509, 0.099021, 0.217986, 0.529758, 1.331945", \
                        "0.027633, 0.035222, 0.053511, 0.099014, 0.217997, 0.529790, 1.331673", \
                        "0.027599, 0.035186, 0.053484, 0.099016, 0.217987, 0.529798, 1.331576", \
                        "0.027634, 0.035214, 0.053501, 0.099030, 0.218012, 0.529795, 1.331930", \
                        "0.029973, 0.037457, 0.055491, 0.100525, 0.218580, 0.529881, 1.331950", \
                        "0.037116, 0.044544, 0.061567, 0.104228, 0.220348, 0.530772, 1.331860", \
                        "0.042680, 0.050710, 0.067860, 0.108700, 0.221840, 0.531370, 1.332630", \
                        "0.049120, 0.058250, 0.076700, 0.116350, 0.224980, 0.531590, 1.333110");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.180352, 0.190228, 0.209681, 0.243653, 0.301551, 0.410022, 0.640016", \
                        "0.184274, 0.194148, 0.213602, 0.247560, 0.305396, 0.412982, 0.642778", \
                        "0.195336, 0.205202, 0.224640, 0.258596, 0.316471, 0.424608, 0.652422", \
                        "0.222716, 0.232566, 0.251962, 0.285854, 0.343730, 0.452057, 0.681866", \
                        "0.282023, 0.291788, 0.311041, 0.344790, 0.402635, 0.511227, 0.742736", \
                        "0.386141, 0.397851, 0.420757, 0.459364, 0.521614, 0.633154, 0.865154", \
                        "0.456199, 0.469049, 0.494829, 0.538619, 0.606839, 0.723399, 0.958709", \
                        "0.546060, 0.559840, 0.588280, 0.638060, 0.714970, 0.839510, 1.079390");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.046104, 0.051635, 0.062122, 0.081769, 0.125170, 0.230167, 0.499825", \
                        "0.046102, 0.051632, 0.062118, 0.081774, 0.125189, 0.230167, 0.500087", \
                        "0.046085, 0.051614, 0.062101, 0.081764, 0.125181, 0.230165, 0.500175", \
                        "0.045996, 0.051525, 0.062034, 0.081739, 0.125192, 0.230017, 0.500152", \
                        "0.045915, 0.051422, 0.061951, 0.081722, 0.125139, 0.230143, 0.500171", \
                        "0.058165, 0.064614, 0.075968, 0.094624, 0.134440, 0.235200, 0.502040", \
                        "0.065660, 0.073480, 0.087240, 0.108010, 0.146670, 0.244490, 0.506950", \
                        "0.072880, 0.082220, 0.099150, 0.124360, 0.164480, 0.258400, 0.514590");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&!C) | (A&C)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.158087, 0.166303, 0.184315, 0.223279, 0.312603, 0.533740, 1.096947", \
                        "0.162282, 0.170496, 0.188505, 0.227461, 0.316692, 0.537077, 1.102181", \
                        "0.173916, 0.182128, 0.200137, 0.239105, 0.328407, 0.549485, 1.112183", \
                        "0.201682, 0.209896, 0.227913, 0.266897, 0.356234, 0.577359, 1.141368", \
                        "0.250811, 0.259056, 0.277142, 0.316223, 0.405646, 0.626966, 1.190721", \
                        "0.324033, 0.332288, 0.350358, 0.389373, 0.478614, 0.699804, 1.264514", \
                        "0.444830, 0.453190, 0.471420, 0.510610, 0.600050, 0.821070, 1.384700");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.030014, 0.037808, 0.056293, 0.101582, 0.219535, 0.530320, 1.332203", \
                        "0.030001, 0.037795, 0.056280, 0.101564, 0.219518, 0.530326, 1.332190", \
                        "0.029989, 0.037782, 0.056268, 0.101574, 0.219530, 0.530323, 1.332268", \
                        "0.030003, 0.037802, 0.056289, 0.101601, 0.219557, 0.530407, 1.332258", \
                        "0.030081, 0.037921, 0.056478, 0.101808, 0.219659, 0.530355, 1.332095", \
                        "0.030310, 0.038102, 0.056547, 0.101741, 0.219398, 0.530310, 1.332200", \
                        "0.031100, 0.038890, 0.057300, 0.102380, 0.219760, 0.530060, 1.331820");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.152697, 0.162738, 0.182180, 0.215661, 0.272266, 0.380352, 0.608649", \
                        "0.155720, 0.165756, 0.185186, 0.218660, 0.275615, 0.382141, 0.609911", \
                        "0.161892, 0.171883, 0.191235, 0.224582, 0.281498, 0.388104, 0.612975", \
                        "0.180225, 0.190006, 0.209032, 0.242036, 0.298683, 0.405962, 0.634185", \
                        "0.222111, 0.231503, 0.249913, 0.282372, 0.338826, 0.446094, 0.677055", \
                        "0.246939, 0.256380, 0.274889, 0.307372, 0.363661, 0.470404, 0.700824", \
                        "0.248730, 0.258250, 0.276870, 0.309560, 0.366120, 0.473260, 0.703350");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.048170, 0.053119, 0.062542, 0.081039, 0.123691, 0.228290, 0.498709", \
                        "0.048103, 0.053047, 0.062470, 0.080981, 0.123667, 0.228299, 0.498311", \
                        "0.047708, 0.052646, 0.062099, 0.080726, 0.123512, 0.228160, 0.498808", \
                        "0.046075, 0.051106, 0.060828, 0.079895, 0.123093, 0.227804, 0.498671", \
                        "0.044467, 0.049413, 0.059248, 0.078805, 0.122548, 0.227892, 0.498462", \
                        "0.044729, 0.049714, 0.059530, 0.078864, 0.122186, 0.226690, 0.497860", \
                        "0.045270, 0.050290, 0.060170, 0.079570, 0.122960, 0.227720, 0.497530");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&B) | (A&!B)";
            cell_rise ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.061334, 0.068883, 0.085568, 0.122339, 0.209190, 0.428675, 0.991057", \
                        "0.065345, 0.072895, 0.089592, 0.126442, 0.213424, 0.432969, 0.995621", \
                        "0.075070, 0.082565, 0.099230, 0.136154, 0.223286, 0.442868, 1.005433", \
                        "0.092677, 0.100193, 0.117080, 0.154234, 0.241588, 0.461344, 1.024458", \
                        "0.103094, 0.110585, 0.127382, 0.165022, 0.252736, 0.472461, 1.035315", \
                        "0.113543, 0.121263, 0.138151, 0.175650, 0.264124, 0.484002, 1.045851", \
                        "0.126070, 0.135524, 0.154471, 0.192771, 0.280899, 0.501824, 1.064314", \
                        "0.121860, 0.132536, 0.153824, 0.194069, 0.282459, 0.502849, 1.065969", \
                        "0.103410, 0.115430, 0.139640, 0.183960, 0.273660, 0.493830, 1.056740");
            }
            rise_transition ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.027065, 0.034706, 0.053097, 0.098757, 0.217843, 0.529619, 1.331665", \
                        "0.027012, 0.034659, 0.053055, 0.098716, 0.217821, 0.529608, 1.331547", \
                        "0.026753, 0.034436, 0.052877, 0.098598, 0.217769, 0.529618, 1.331645", \
                        "0.027345, 0.035043, 0.053447, 0.098863, 0.217819, 0.529628, 1.331673", \
                        "0.028229, 0.035542, 0.053885, 0.099754, 0.218288, 0.529670, 1.331618", \
                        "0.030570, 0.037335, 0.054716, 0.100207, 0.219259, 0.529904, 1.331595", \
                        "0.039266, 0.045973, 0.061374, 0.102892, 0.220056, 0.531713, 1.332100", \
                        "0.045122, 0.052692, 0.068324, 0.107370, 0.221050, 0.532030, 1.333310", \
                        "0.052130, 0.060870, 0.078230, 0.115680, 0.224210, 0.532190, 1.333960");
            }
            cell_fall ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.094262, 0.101129, 0.115403, 0.142998, 0.195591, 0.301134, 0.529726", \
                        "0.097952, 0.104758, 0.118941, 0.146467, 0.199256, 0.303906, 0.532068", \
                        "0.108394, 0.115081, 0.129067, 0.156367, 0.208995, 0.314176, 0.540967", \
                        "0.135629, 0.142094, 0.155693, 0.182502, 0.234701, 0.339868, 0.569883", \
                        "0.160742, 0.167191, 0.180600, 0.207010, 0.258749, 0.363495, 0.592316", \
                        "0.192442, 0.199531, 0.213941, 0.241135, 0.292844, 0.397432, 0.627108", \
                        "0.281305, 0.289830, 0.307334, 0.339189, 0.393689, 0.499624, 0.731324", \
                        "0.346109, 0.355299, 0.374319, 0.409469, 0.468029, 0.574769, 0.807409", \
                        "0.434740, 0.444550, 0.464990, 0.503300, 0.567290, 0.676890, 0.909010");
            }
            fall_transition ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.027754, 0.033192, 0.044782, 0.068313, 0.117073, 0.225939, 0.498171", \
                        "0.027481, 0.032886, 0.044431, 0.067960, 0.116813, 0.225734, 0.498454", \
                        "0.026971, 0.032325, 0.043804, 0.067304, 0.116293, 0.225418, 0.498402", \
                        "0.025899, 0.031174, 0.042537, 0.066041, 0.115246, 0.224926, 0.498072", \
                        "0.026759, 0.031610, 0.042286, 0.065266, 0.114465, 0.224452, 0.497822", \
                        "0.030178, 0.035159, 0.045539, 0.067105, 0.114742, 0.224272, 0.498022", \
                        "0.038434, 0.044543, 0.056658, 0.077779, 0.120866, 0.228585, 0.500700", \
                        "0.042690, 0.049420, 0.063020, 0.086340, 0.127950, 0.230980, 0.504480", \
                        "0.047390, 0.054630, 0.069520, 0.095630, 0.138130, 0.236030, 0.506240");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.106262, 0.114219, 0.131853, 0.170431, 0.205333, 0.259297, 0.481170, 1.045837", \
                        "0.111197, 0.119152, 0.136798, 0.175400, 0.210388, 0.264568, 0.485510, 1.048531", \
                        "0.123617, 0.131574, 0.149226, 0.187854, 0.222850, 0.277033, 0.498234, 1.059633", \
                        "0.152203, 0.160151, 0.177808, 0.216454, 0.251452, 0.305635, 0.527110, 1.090618", \
                        "0.174932, 0.182860, 0.200486, 0.239105, 0.274092, 0.328247, 0.549376, 1.111535", \
                        "0.202979, 0.210883, 0.228461, 0.267017, 0.302002, 0.356152, 0.577481, 1.141411", \
                        "0.281571, 0.289452, 0.307051, 0.345756, 0.380809, 0.434982, 0.656094, 1.220884", \
                        "0.415950, 0.423800, 0.441360, 0.480240, 0.515530, 0.569970, 0.791110, 1.354720");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.028453, 0.036310, 0.054996, 0.100700, 0.145840, 0.219182, 0.530361, 1.332260", \
                        "0.028456, 0.036312, 0.054995, 0.100700, 0.145839, 0.219185, 0.530355, 1.332283", \
                        "0.028456, 0.036312, 0.054993, 0.100694, 0.145825, 0.219182, 0.530355, 1.332176", \
                        "0.028406, 0.036263, 0.054949, 0.100651, 0.145814, 0.219178, 0.530327, 1.332223", \
                        "0.028251, 0.036129, 0.054860, 0.100622, 0.145793, 0.219156, 0.530336, 1.332205", \
                        "0.028243, 0.036123, 0.054802, 0.100585, 0.145770, 0.219188, 0.530331, 1.332262", \
                        "0.028496, 0.036355, 0.055193, 0.101065, 0.146181, 0.219430, 0.530287, 1.332110", \
                        "0.029590, 0.037150, 0.055860, 0.102050, 0.147270, 0.220390, 0.530670, 1.332170");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.093230, 0.101982, 0.119408, 0.150548, 0.174008, 0.205760, 0.311876, 0.540501", \
                        "0.097530, 0.106268, 0.123670, 0.154775, 0.178138, 0.209499, 0.312643, 0.539539", \
                        "0.106528, 0.115108, 0.132259, 0.163158, 0.186556, 0.218281, 0.326731, 0.540677", \
                        "0.129252, 0.136873, 0.152545, 0.181876, 0.204658, 0.235872, 0.341007, 0.569183", \
                        "0.147303, 0.154184, 0.168486, 0.196277, 0.218414, 0.249107, 0.354068, 0.584628", \
                        "0.156949, 0.163756, 0.177899, 0.205194, 0.226946, 0.257179, 0.361767, 0.593632", \
                        "0.162331, 0.169081, 0.183136, 0.210373, 0.232144, 0.262436, 0.366568, 0.593664", \
                        "0.136510, 0.143130, 0.156910, 0.183760, 0.205360, 0.235520, 0.339660, 0.569050");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.037633, 0.042951, 0.053567, 0.074515, 0.092693, 0.119975, 0.226656, 0.498256", \
                        "0.037521, 0.042858, 0.053510, 0.074475, 0.092637, 0.119935, 0.226411, 0.497624", \
                        "0.036355, 0.041792, 0.052652, 0.073899, 0.092177, 0.119599, 0.226333, 0.497768", \
                        "0.030705, 0.036347, 0.047787, 0.070197, 0.089169, 0.117221, 0.225008, 0.497693", \
                        "0.028759, 0.033738, 0.044583, 0.067226, 0.086648, 0.115144, 0.223815, 0.497391", \
                        "0.028433, 0.033339, 0.043944, 0.066048, 0.085220, 0.113781, 0.222862, 0.497026", \
                        "0.027904, 0.032878, 0.043612, 0.066066, 0.085421, 0.113909, 0.222055, 0.495022", \
                        "0.027450, 0.032370, 0.043020, 0.065600, 0.085110, 0.113840, 0.222910, 0.495360");
            }
        }
    }
}
