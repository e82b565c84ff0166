/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__fa_2.spice, corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__fa_2") {
    /* left out: B-COUT-positive_unate: rise_transition at slew 556.42 ps, load 0.650 fF is 0.921 of the bound after 3 rounds of midpoints */
    /* left out: A-SUM-negative_unate: fall_transition at slew 15.18 ps, load 78.403 fF is 0.940 of the bound after 3 rounds of midpoints */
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
        capacitance : 0.0071727;
        rise_capacitance : 0.0072309;
        fall_capacitance : 0.0071146;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0066008;
        rise_capacitance : 0.0067253;
        fall_capacitance : 0.0064764;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("CIN") {
        direction : "input";
        capacitance : 0.0048779;
        rise_capacitance : 0.0049046;
        fall_capacitance : 0.0048512;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("COUT") {
        direction : "output";
        function : "(A&B) | (A&CIN) | (B&CIN)";
        max_capacitance : 0.1605460;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.224974, 0.235419, 0.260545, 0.319914, 0.472018, 0.897014, 2.108287", \
                        "0.231370, 0.241821, 0.266948, 0.326345, 0.478610, 0.902966, 2.113371", \
                        "0.245738, 0.256184, 0.281314, 0.340725, 0.493055, 0.918088, 2.125333", \
                        "0.276787, 0.287236, 0.312381, 0.371788, 0.524115, 0.949158, 2.160808", \
                        "0.346358, 0.356795, 0.381911, 0.441232, 0.593471, 1.018661, 2.230121", \
                        "0.498864, 0.509634, 0.535294, 0.595014, 0.747234, 1.172544, 2.384154", \
                        "0.785110, 0.797340, 0.825660, 0.888750, 1.042840, 1.468410, 2.680190");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.042987, 0.051920, 0.075785, 0.141887, 0.337637, 0.913631, 2.560223", \
                        "0.042995, 0.051927, 0.075791, 0.141890, 0.337644, 0.913626, 2.560261", \
                        "0.043003, 0.051937, 0.075802, 0.141902, 0.337646, 0.913640, 2.560260", \
                        "0.043013, 0.051945, 0.075813, 0.141916, 0.337649, 0.913641, 2.560260", \
                        "0.043021, 0.051957, 0.075834, 0.141946, 0.337660, 0.913637, 2.560160", \
                        "0.045070, 0.053950, 0.077530, 0.142870, 0.337840, 0.913640, 2.560240", \
                        "0.052990, 0.062040, 0.085570, 0.149570, 0.341000, 0.914240, 2.560260");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.682218, 0.696731, 0.727728, 0.785833, 0.888850, 1.083237, 1.514297", \
                        "0.688949, 0.703462, 0.734468, 0.792608, 0.895998, 1.089701, 1.518581", \
                        "0.705970, 0.720478, 0.751483, 0.809636, 0.913165, 1.107743, 1.534543", \
                        "0.746267, 0.760751, 0.791756, 0.849898, 0.953488, 1.148278, 1.577908", \
                        "0.835981, 0.850481, 0.881471, 0.939591, 1.043201, 1.238211, 1.669101", \
                        "1.037914, 1.052414, 1.083384, 1.141484, 1.245124, 1.440154, 1.871264", \
                        "1.501350, 1.515840, 1.546780, 1.604840, 1.708460, 1.903580, 2.334790");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.081308, 0.087829, 0.103091, 0.135919, 0.206898, 0.378106, 0.867200", \
                        "0.081308, 0.087829, 0.103092, 0.135923, 0.206908, 0.378130, 0.867040", \
                        "0.081307, 0.087831, 0.103092, 0.135923, 0.206889, 0.378139, 0.867220", \
                        "0.081308, 0.087833, 0.103094, 0.135925, 0.206890, 0.378090, 0.867340", \
                        "0.081310, 0.087830, 0.103100, 0.135930, 0.206910, 0.378190, 0.867290", \
                        "0.081310, 0.087830, 0.103100, 0.135940, 0.206930, 0.378150, 0.867100", \
                        "0.081320, 0.087860, 0.103160, 0.136030, 0.207000, 0.378280, 0.867190");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.1635000, 0.2767662");
                values ("0.222409, 0.233797, 0.260782, 0.322871, 0.476755, 0.901030, 1.353157, 2.112707", \
                        "0.228420, 0.239811, 0.266797, 0.328909, 0.482959, 0.906759, 1.358261, 2.117791", \
                        "0.242276, 0.253660, 0.280658, 0.342778, 0.496900, 0.921102, 1.372493, 2.129893", \
                        "0.273879, 0.285266, 0.312271, 0.374366, 0.528452, 0.952898, 1.404868, 2.163788", \
                        "0.346769, 0.358121, 0.385059, 0.447003, 0.600931, 1.025621, 1.477891, 2.237511", \
                        "0.507734, 0.519524, 0.547174, 0.609634, 0.763574, 1.188384, 1.640794, 2.400704", \
                        "0.630359, 0.642929, 0.671919, 0.736129, 0.891439, 1.316219, 1.768579, 2.528599", \
                        "0.789100, 0.802980, 0.834150, 0.900780, 1.057420, 1.483230, 1.935430, 2.695410");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.1635000, 0.2767662");
                values ("0.047342, 0.056544, 0.080796, 0.146529, 0.339778, 0.914033, 1.525616, 2.561100", \
                        "0.047348, 0.056552, 0.080804, 0.146537, 0.339788, 0.914047, 1.525611, 2.561164", \
                        "0.047361, 0.056565, 0.080816, 0.146545, 0.339795, 0.914041, 1.525622, 2.561180", \
                        "0.047376, 0.056575, 0.080828, 0.146571, 0.339806, 0.914039, 1.525609, 2.561160", \
                        "0.047396, 0.056612, 0.080891, 0.146644, 0.339823, 0.914026, 1.525590, 2.561040", \
                        "0.050350, 0.059400, 0.083180, 0.147890, 0.340060, 0.914040, 1.525590, 2.560970", \
                        "0.055280, 0.064150, 0.087590, 0.151650, 0.341990, 0.914090, 1.525560, 2.560950", \
                        "0.063280, 0.071890, 0.094540, 0.156770, 0.345060, 0.915430, 1.525880, 2.560790");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.1635000, 0.2767662");
                values ("0.624087, 0.638346, 0.668832, 0.726059, 0.828213, 1.021667, 1.190397, 1.452517", \
                        "0.630433, 0.644697, 0.675197, 0.732461, 0.834656, 1.028091, 1.194731, 1.456841", \
                        "0.645304, 0.659557, 0.690070, 0.747346, 0.849619, 1.043443, 1.211223, 1.469623", \
                        "0.681116, 0.695354, 0.725836, 0.783095, 0.885408, 1.079488, 1.247828, 1.508398", \
                        "0.767251, 0.781491, 0.811961, 0.869191, 0.971491, 1.165711, 1.334321, 1.595841", \
                        "0.972284, 0.986524, 1.016984, 1.074174, 1.176494, 1.370764, 1.539504, 1.801394", \
                        "1.162179, 1.176409, 1.206859, 1.264029, 1.366309, 1.560609, 1.729399, 1.991459", \
                        "1.451850, 1.466060, 1.496470, 1.553590, 1.655860, 1.850210, 2.019030, 2.282340");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.1635000, 0.2767662");
                values ("0.079317, 0.085733, 0.100752, 0.133096, 0.204061, 0.376327, 0.554484, 0.866430", \
                        "0.079316, 0.085733, 0.100752, 0.133098, 0.204067, 0.376359, 0.554593, 0.866370", \
                        "0.079316, 0.085734, 0.100753, 0.133099, 0.204053, 0.376357, 0.554510, 0.866150", \
                        "0.079318, 0.085737, 0.100756, 0.133100, 0.204065, 0.376280, 0.554540, 0.866420", \
                        "0.079327, 0.085739, 0.100760, 0.133110, 0.204070, 0.376380, 0.554630, 0.866290", \
                        "0.079320, 0.085740, 0.100760, 0.133130, 0.204150, 0.376400, 0.554550, 0.866300", \
                        "0.079310, 0.085730, 0.100760, 0.133180, 0.204220, 0.376430, 0.554500, 0.882270", \
                        "0.079360, 0.085800, 0.100870, 0.133360, 0.204390, 0.376420, 0.554690, 0.882240");
            }
        }
    }
    pin ("SUM") {
        direction : "output";
        function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
        max_capacitance : 0.1589929;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!B&!CIN) | (B&CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.255114, 0.266206, 0.292698, 0.354206, 0.507464, 0.928734, 2.126407", \
                        "0.261342, 0.272433, 0.298930, 0.360420, 0.513746, 0.934568, 2.131011", \
                        "0.274520, 0.285613, 0.312110, 0.373615, 0.527079, 0.948513, 2.141493", \
                        "0.302342, 0.313436, 0.339933, 0.401452, 0.554889, 0.976338, 2.175608", \
                        "0.363436, 0.374516, 0.400984, 0.462436, 0.615782, 1.037191, 2.235441", \
                        "0.497824, 0.509144, 0.536024, 0.597824, 0.751154, 1.172614, 2.370814", \
                        "0.757590, 0.769920, 0.798750, 0.863300, 1.018680, 1.440710, 2.638890");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.051710, 0.060877, 0.085323, 0.151831, 0.345038, 0.913274, 2.549283", \
                        "0.051724, 0.060892, 0.085339, 0.151848, 0.345041, 0.913265, 2.549230", \
                        "0.051745, 0.060913, 0.085360, 0.151866, 0.345056, 0.913295, 2.549280", \
                        "0.051759, 0.060927, 0.085375, 0.151883, 0.345059, 0.913291, 2.549280", \
                        "0.051674, 0.060843, 0.085309, 0.151847, 0.345043, 0.913281, 2.549210", \
                        "0.053330, 0.062430, 0.086670, 0.152510, 0.345080, 0.913240, 2.549220", \
                        "0.059870, 0.069090, 0.093390, 0.158510, 0.348580, 0.914190, 2.549330");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.898507, 0.913424, 0.945260, 1.004827, 1.109597, 1.307407, 1.737667", \
                        "0.904146, 0.919090, 0.950985, 1.010631, 1.115951, 1.312891, 1.740701", \
                        "0.920097, 0.935002, 0.966873, 1.026553, 1.132043, 1.329803, 1.755223", \
                        "0.959468, 0.974338, 1.006128, 1.065708, 1.171198, 1.369208, 1.798018", \
                        "1.048311, 1.063171, 1.094971, 1.154521, 1.259951, 1.458211, 1.888911", \
                        "1.243374, 1.258224, 1.290004, 1.349524, 1.454954, 1.653214, 2.083924", \
                        "1.675030, 1.689880, 1.721640, 1.781090, 1.886570, 2.084890, 2.515590");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.110876, 0.116144, 0.129123, 0.158658, 0.225920, 0.392720, 0.862760", \
                        "0.110877, 0.116143, 0.129124, 0.158656, 0.225920, 0.392690, 0.862940", \
                        "0.110879, 0.116144, 0.129117, 0.158660, 0.225910, 0.392730, 0.862950", \
                        "0.110880, 0.116140, 0.129130, 0.158660, 0.225920, 0.392750, 0.862780", \
                        "0.110880, 0.116150, 0.129120, 0.158660, 0.225940, 0.392770, 0.862840", \
                        "0.110890, 0.116150, 0.129130, 0.158670, 0.225940, 0.392720, 0.862850", \
                        "0.110860, 0.116110, 0.129110, 0.158700, 0.226000, 0.392850, 0.862930");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!CIN) | (A&CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.246811, 0.257890, 0.284342, 0.345786, 0.499048, 0.920302, 2.118127", \
                        "0.252623, 0.263695, 0.290145, 0.351599, 0.504992, 0.925798, 2.123041", \
                        "0.265773, 0.276843, 0.303292, 0.364753, 0.518239, 0.939763, 2.134323", \
                        "0.295428, 0.306498, 0.332954, 0.394429, 0.547873, 0.969318, 2.167268", \
                        "0.363369, 0.374422, 0.400836, 0.462215, 0.615531, 1.037041, 2.235281", \
                        "0.513574, 0.524854, 0.551684, 0.613274, 0.766494, 1.188014, 2.386344", \
                        "0.793990, 0.806310, 0.835010, 0.899130, 1.054200, 1.476620, 2.674970");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.051500, 0.060658, 0.085095, 0.151618, 0.344899, 0.913246, 2.549217", \
                        "0.051514, 0.060674, 0.085111, 0.151633, 0.344900, 0.913254, 2.549240", \
                        "0.051538, 0.060698, 0.085136, 0.151658, 0.344919, 0.913240, 2.549300", \
                        "0.051554, 0.060713, 0.085150, 0.151676, 0.344940, 0.913261, 2.549290", \
                        "0.051453, 0.060616, 0.085075, 0.151634, 0.344917, 0.913257, 2.549200", \
                        "0.053140, 0.062280, 0.086380, 0.152180, 0.344860, 0.913180, 2.549270", \
                        "0.060570, 0.069510, 0.093260, 0.157930, 0.348520, 0.914470, 2.549320");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.869374, 0.884322, 0.916216, 0.975887, 1.080797, 1.279537, 1.710307", \
                        "0.872764, 0.887734, 0.919685, 0.979421, 1.084921, 1.282481, 1.711291", \
                        "0.886435, 0.901375, 0.933288, 0.993053, 1.098723, 1.296573, 1.722683", \
                        "0.923248, 0.938138, 0.969958, 1.029628, 1.135288, 1.333608, 1.762568", \
                        "1.011281, 1.026151, 1.057961, 1.117581, 1.223151, 1.421581, 1.852421", \
                        "1.211144, 1.226024, 1.257834, 1.317414, 1.422964, 1.621414, 2.052254", \
                        "1.668630, 1.683500, 1.715280, 1.774810, 1.880370, 2.078880, 2.509870");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.110968, 0.116243, 0.129229, 0.158792, 0.226066, 0.392940, 0.863120", \
                        "0.110966, 0.116240, 0.129234, 0.158789, 0.226070, 0.392960, 0.863180", \
                        "0.110966, 0.116242, 0.129232, 0.158793, 0.226070, 0.392930, 0.863390", \
                        "0.110973, 0.116246, 0.129230, 0.158790, 0.226070, 0.392920, 0.863180", \
                        "0.110970, 0.116240, 0.129230, 0.158800, 0.226080, 0.392880, 0.863300", \
                        "0.110960, 0.116230, 0.129230, 0.158790, 0.226090, 0.392960, 0.863420", \
                        "0.110920, 0.116200, 0.129200, 0.158810, 0.226170, 0.393010, 0.863180");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&CIN) | (A&!CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("1.034207, 1.045167, 1.071197, 1.131597, 1.283497, 1.704837, 2.903017", \
                        "1.040231, 1.051191, 1.077221, 1.137621, 1.289681, 1.710631, 2.907501", \
                        "1.054113, 1.065073, 1.091103, 1.151503, 1.303613, 1.724263, 2.919083", \
                        "1.087858, 1.098828, 1.124858, 1.185238, 1.337368, 1.758268, 2.954108", \
                        "1.171061, 1.182021, 1.208051, 1.268421, 1.420581, 1.841571, 3.038941", \
                        "1.373214, 1.384174, 1.410204, 1.470574, 1.622774, 2.043804, 3.241604", \
                        "1.850520, 1.861490, 1.887520, 1.947900, 2.100120, 2.521180, 3.719070");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.051780, 0.060340, 0.083620, 0.148750, 0.341530, 0.909660, 2.545350", \
                        "0.051780, 0.060350, 0.083630, 0.148750, 0.341530, 0.909650, 2.545380", \
                        "0.051790, 0.060350, 0.083630, 0.148750, 0.341530, 0.909620, 2.545360", \
                        "0.051790, 0.060360, 0.083620, 0.148760, 0.341530, 0.909650, 2.545340", \
                        "0.051800, 0.060360, 0.083630, 0.148750, 0.341530, 0.909650, 2.545300", \
                        "0.051820, 0.060370, 0.083650, 0.148760, 0.341540, 0.909650, 2.545340", \
                        "0.051860, 0.060400, 0.083670, 0.148800, 0.341570, 0.909660, 2.545310");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.759270, 0.770561, 0.795108, 0.842273, 0.928662, 1.101177, 1.509387", \
                        "0.766174, 0.777458, 0.801981, 0.849169, 0.935723, 1.107631, 1.514881", \
                        "0.780793, 0.792064, 0.816574, 0.863718, 0.950313, 1.122803, 1.526313", \
                        "0.810615, 0.821868, 0.846368, 0.893448, 0.979998, 1.152428, 1.560538", \
                        "0.874751, 0.885991, 0.910461, 0.957461, 1.043921, 1.216311, 1.623851", \
                        "1.022324, 1.033574, 1.058034, 1.105004, 1.191454, 1.363834, 1.771124", \
                        "1.317360, 1.328600, 1.353060, 1.399980, 1.486330, 1.658650, 2.066160");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.077094, 0.081715, 0.093168, 0.119537, 0.181702, 0.344739, 0.828570", \
                        "0.077096, 0.081716, 0.093169, 0.119537, 0.181705, 0.344781, 0.828560", \
                        "0.077096, 0.081717, 0.093170, 0.119537, 0.181699, 0.344750, 0.828340", \
                        "0.077096, 0.081718, 0.093167, 0.119538, 0.181720, 0.344710, 0.828530", \
                        "0.077090, 0.081710, 0.093160, 0.119540, 0.181710, 0.344700, 0.828300", \
                        "0.077090, 0.081710, 0.093160, 0.119550, 0.181730, 0.344780, 0.828250", \
                        "0.077010, 0.081630, 0.093080, 0.119460, 0.181610, 0.344760, 0.828290");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.241951, 0.253001, 0.279408, 0.340788, 0.494003, 0.915208, 2.113067", \
                        "0.247772, 0.258810, 0.285203, 0.346604, 0.499955, 0.920691, 2.118301", \
                        "0.261035, 0.272082, 0.298486, 0.359878, 0.513320, 0.934553, 2.129953", \
                        "0.291115, 0.302156, 0.328564, 0.389982, 0.543405, 0.964878, 2.162068", \
                        "0.360429, 0.371450, 0.397795, 0.459077, 0.612319, 1.033881, 2.231961", \
                        "0.515534, 0.526764, 0.553544, 0.614994, 0.768064, 1.189594, 2.388214", \
                        "0.787850, 0.800130, 0.828630, 0.892290, 1.047090, 1.470020, 2.668450");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.051337, 0.060487, 0.084914, 0.151446, 0.344795, 0.913232, 2.549226", \
                        "0.051351, 0.060501, 0.084930, 0.151458, 0.344794, 0.913223, 2.549270", \
                        "0.051372, 0.060522, 0.084951, 0.151477, 0.344808, 0.913246, 2.549300", \
                        "0.051384, 0.060532, 0.084962, 0.151493, 0.344823, 0.913243, 2.549290", \
                        "0.051252, 0.060407, 0.084857, 0.151429, 0.344790, 0.913229, 2.549220", \
                        "0.053080, 0.062200, 0.086250, 0.151950, 0.344620, 0.913120, 2.549270", \
                        "0.062550, 0.070950, 0.093890, 0.157850, 0.348860, 0.915000, 2.549280");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.851149, 0.866109, 0.898025, 0.957712, 1.062927, 1.262597, 1.693637", \
                        "0.854701, 0.869690, 0.901666, 0.961441, 1.067071, 1.266391, 1.696291", \
                        "0.864280, 0.879196, 0.911119, 0.970893, 1.076613, 1.274793, 1.702193", \
                        "0.892318, 0.907188, 0.938978, 0.998598, 1.104238, 1.302558, 1.730898", \
                        "0.968661, 0.983521, 1.015291, 1.074841, 1.180351, 1.378731, 1.808831", \
                        "1.160964, 1.175824, 1.207594, 1.267104, 1.372594, 1.571014, 2.001544", \
                        "1.618770, 1.633620, 1.665360, 1.724790, 1.830230, 2.028630, 2.459390");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.110870, 0.116137, 0.129113, 0.158651, 0.225873, 0.392630, 0.862850", \
                        "0.110878, 0.116145, 0.129119, 0.158658, 0.225863, 0.392640, 0.862900", \
                        "0.110882, 0.116150, 0.129124, 0.158658, 0.225860, 0.392640, 0.862580", \
                        "0.110882, 0.116150, 0.129124, 0.158660, 0.225860, 0.392640, 0.862580", \
                        "0.110890, 0.116160, 0.129130, 0.158660, 0.225870, 0.392580, 0.862690", \
                        "0.110890, 0.116150, 0.129120, 0.158660, 0.225880, 0.392620, 0.862640", \
                        "0.110810, 0.116080, 0.129070, 0.158670, 0.225980, 0.392690, 0.862710");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&B) | (A&!B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.974307, 0.984667, 1.009547, 1.068377, 1.219437, 1.639887, 2.838397", \
                        "0.980651, 0.991011, 1.015891, 1.074741, 1.225831, 1.646231, 2.842641", \
                        "0.995553, 1.005923, 1.030813, 1.089663, 1.240813, 1.661593, 2.855403", \
                        "1.031438, 1.041798, 1.066678, 1.125528, 1.276728, 1.697768, 2.894288", \
                        "1.117641, 1.128001, 1.152891, 1.211721, 1.362951, 1.784111, 2.981861", \
                        "1.322434, 1.332794, 1.357664, 1.416484, 1.567764, 1.988984, 3.187164", \
                        "1.800490, 1.810850, 1.835740, 1.894580, 2.045880, 2.467110, 3.665540");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.048453, 0.056968, 0.080280, 0.146020, 0.340550, 0.910120, 2.546020", \
                        "0.048458, 0.056970, 0.080280, 0.146010, 0.340550, 0.910120, 2.546030", \
                        "0.048450, 0.056970, 0.080280, 0.146010, 0.340550, 0.910130, 2.546090", \
                        "0.048460, 0.056970, 0.080280, 0.146020, 0.340550, 0.910110, 2.546070", \
                        "0.048460, 0.056980, 0.080280, 0.146020, 0.340560, 0.910110, 2.546090", \
                        "0.048480, 0.057000, 0.080300, 0.146030, 0.340550, 0.910140, 2.546060", \
                        "0.048580, 0.057120, 0.080390, 0.146070, 0.340590, 0.910160, 2.546090");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.749995, 0.761308, 0.785865, 0.833018, 0.919332, 1.091627, 1.499927", \
                        "0.756161, 0.767465, 0.792004, 0.839175, 0.925624, 1.097411, 1.504731", \
                        "0.769997, 0.781283, 0.805788, 0.852927, 0.939453, 1.111553, 1.515823", \
                        "0.800105, 0.811363, 0.835848, 0.882908, 0.969398, 1.141658, 1.547868", \
                        "0.866971, 0.878221, 0.902681, 0.949681, 1.036111, 1.208421, 1.615631", \
                        "1.022934, 1.034184, 1.058644, 1.105604, 1.192044, 1.364414, 1.771794", \
                        "1.312430, 1.323830, 1.348540, 1.395770, 1.482540, 1.655180, 2.062830");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.077099, 0.081719, 0.093172, 0.119542, 0.181706, 0.344805, 0.828500", \
                        "0.077098, 0.081719, 0.093172, 0.119543, 0.181708, 0.344785, 0.828340", \
                        "0.077098, 0.081719, 0.093171, 0.119544, 0.181719, 0.344790, 0.828360", \
                        "0.077098, 0.081719, 0.093168, 0.119537, 0.181727, 0.344750, 0.828280", \
                        "0.077090, 0.081710, 0.093160, 0.119530, 0.181720, 0.344810, 0.828420", \
                        "0.077090, 0.081720, 0.093170, 0.119560, 0.181730, 0.344780, 0.828280", \
                        "0.078540, 0.083090, 0.094390, 0.120570, 0.182530, 0.345370, 0.828470");
            }
        }
    }
}
