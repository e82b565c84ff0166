/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__a221oi_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0019950;
        rise_capacitance : 0.0020373;
        fall_capacitance : 0.0019528;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0020020;
        rise_capacitance : 0.0020839;
        fall_capacitance : 0.0019201;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.0019997;
        rise_capacitance : 0.0020849;
        fall_capacitance : 0.0019145;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.0020039;
        rise_capacitance : 0.0021216;
        fall_capacitance : 0.0018863;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C1") {
        direction : "input";
        capacitance : 0.0020604;
        rise_capacitance : 0.0022643;
        fall_capacitance : 0.0018565;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        max_capacitance : 0.0214214;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.406706, 0.432365, 0.485264, 0.594724, 0.821547, 1.290487, 2.268967", \
                        "0.411450, 0.437311, 0.490595, 0.600684, 0.827717, 1.296431, 2.274881", \
                        "0.424210, 0.450187, 0.503763, 0.614514, 0.842749, 1.314223, 2.290603", \
                        "0.459288, 0.485117, 0.538626, 0.649508, 0.878548, 1.351858, 2.332238", \
                        "0.493221, 0.518901, 0.572235, 0.682874, 0.911845, 1.385575, 2.367465", \
                        "0.544245, 0.569774, 0.622914, 0.733198, 0.961791, 1.435741, 2.418941", \
                        "0.731084, 0.756514, 0.809374, 0.919044, 1.146594, 1.619334, 2.602274", \
                        "1.132020, 1.159510, 1.215460, 1.326800, 1.553800, 2.025410, 3.006790");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.281803, 0.313706, 0.380005, 0.517984, 0.804900, 1.401956, 2.645650", \
                        "0.281808, 0.313708, 0.380002, 0.517990, 0.804903, 1.401944, 2.645630", \
                        "0.281818, 0.313716, 0.380005, 0.517992, 0.804903, 1.401952, 2.645570", \
                        "0.281836, 0.313725, 0.380005, 0.517985, 0.804915, 1.401959, 2.645640", \
                        "0.281852, 0.313721, 0.380005, 0.517986, 0.804916, 1.401976, 2.645650", \
                        "0.281864, 0.313708, 0.380005, 0.517988, 0.804909, 1.401960, 2.645640", \
                        "0.282130, 0.313880, 0.380110, 0.518010, 0.804910, 1.401980, 2.645640", \
                        "0.312030, 0.341580, 0.403420, 0.533880, 0.810680, 1.402010, 2.645580");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.053008, 0.058151, 0.068498, 0.088915, 0.128890, 0.208976, 0.370486", \
                        "0.058986, 0.064106, 0.074435, 0.094913, 0.135063, 0.213835, 0.375403", \
                        "0.072996, 0.078009, 0.088195, 0.108557, 0.148751, 0.228188, 0.386967", \
                        "0.106572, 0.111111, 0.120618, 0.140267, 0.180017, 0.259543, 0.419769", \
                        "0.136090, 0.141213, 0.151111, 0.169926, 0.208881, 0.288101, 0.448574", \
                        "0.174136, 0.180327, 0.192292, 0.214325, 0.253287, 0.331635, 0.492036", \
                        "0.285670, 0.294985, 0.313024, 0.346221, 0.403803, 0.498174, 0.658574", \
                        "0.466410, 0.480990, 0.509250, 0.561280, 0.651230, 0.797250, 1.023280");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.058764, 0.064613, 0.076486, 0.100342, 0.148339, 0.246306, 0.449500", \
                        "0.058360, 0.064226, 0.076128, 0.100003, 0.148030, 0.245993, 0.449471", \
                        "0.056875, 0.062916, 0.075073, 0.099270, 0.147667, 0.245979, 0.449727", \
                        "0.058946, 0.064041, 0.074790, 0.097597, 0.146254, 0.245403, 0.449142", \
                        "0.066935, 0.071232, 0.080575, 0.101072, 0.146182, 0.244873, 0.449594", \
                        "0.081504, 0.086142, 0.095208, 0.112697, 0.152906, 0.245069, 0.449278", \
                        "0.126782, 0.133436, 0.146195, 0.169576, 0.210570, 0.284396, 0.460335", \
                        "0.208600, 0.218980, 0.238670, 0.274020, 0.333830, 0.430960, 0.587980");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.449298, 0.474219, 0.525652, 0.631883, 0.851789, 1.309847, 2.263707", \
                        "0.454725, 0.479747, 0.531426, 0.638365, 0.859074, 1.314821, 2.268181", \
                        "0.469509, 0.494605, 0.546498, 0.653866, 0.875526, 1.333953, 2.283813", \
                        "0.507000, 0.532060, 0.584008, 0.691603, 0.913898, 1.373718, 2.327058", \
                        "0.593804, 0.618760, 0.670594, 0.778011, 1.000281, 1.460831, 2.416601", \
                        "0.782714, 0.807614, 0.859354, 0.966484, 1.188314, 1.648384, 2.604204", \
                        "1.192040, 1.218170, 1.271320, 1.378560, 1.600110, 2.059650, 3.014800");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.311722, 0.342981, 0.407836, 0.542644, 0.822661, 1.404913, 2.617080", \
                        "0.311726, 0.342982, 0.407835, 0.542649, 0.822660, 1.404894, 2.617060", \
                        "0.311732, 0.342986, 0.407831, 0.542647, 0.822673, 1.404909, 2.617010", \
                        "0.311744, 0.342985, 0.407823, 0.542644, 0.822658, 1.404916, 2.617080", \
                        "0.311767, 0.342959, 0.407819, 0.542649, 0.822670, 1.404920, 2.617080", \
                        "0.311790, 0.342950, 0.407850, 0.542660, 0.822690, 1.404900, 2.617090", \
                        "0.335150, 0.364480, 0.425800, 0.554560, 0.826500, 1.404940, 2.617110");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.061083, 0.066165, 0.076415, 0.096699, 0.136548, 0.216661, 0.378127", \
                        "0.067429, 0.072504, 0.082743, 0.103089, 0.143088, 0.221492, 0.382789", \
                        "0.080915, 0.085962, 0.096172, 0.116528, 0.156753, 0.236724, 0.394042", \
                        "0.111426, 0.116288, 0.126227, 0.146290, 0.186316, 0.266093, 0.427316", \
                        "0.175395, 0.181153, 0.192474, 0.214058, 0.254242, 0.333591, 0.494663", \
                        "0.291590, 0.299751, 0.315560, 0.344868, 0.396691, 0.486824, 0.649994", \
                        "0.491500, 0.504240, 0.528900, 0.574340, 0.653040, 0.781800, 0.988750");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.058950, 0.064668, 0.076350, 0.100019, 0.148010, 0.246124, 0.449912", \
                        "0.058711, 0.064433, 0.076125, 0.099809, 0.147788, 0.246062, 0.449550", \
                        "0.058120, 0.063899, 0.075665, 0.099452, 0.147567, 0.245749, 0.449415", \
                        "0.058847, 0.064241, 0.075443, 0.098645, 0.146827, 0.245520, 0.449570", \
                        "0.072570, 0.077422, 0.087244, 0.107177, 0.150719, 0.245530, 0.449463", \
                        "0.106430, 0.112175, 0.123519, 0.145377, 0.187145, 0.269603, 0.456808", \
                        "0.172170, 0.180510, 0.196630, 0.226270, 0.278460, 0.369950, 0.539510");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.361612, 0.387050, 0.439504, 0.547940, 0.772480, 1.236757, 1.633027, 2.204887", \
                        "0.365453, 0.391091, 0.443956, 0.553041, 0.777861, 1.241881, 1.637971, 2.210071", \
                        "0.376987, 0.402712, 0.455874, 0.565606, 0.791581, 1.258083, 1.654383, 2.224103", \
                        "0.410051, 0.435623, 0.488684, 0.598503, 0.825224, 1.293588, 1.691078, 2.263408", \
                        "0.442961, 0.468392, 0.521270, 0.630839, 0.857485, 1.326285, 1.724265, 2.297495", \
                        "0.493413, 0.518733, 0.571412, 0.680627, 0.906881, 1.375771, 1.774161, 2.348211", \
                        "0.683094, 0.708334, 0.760724, 0.869344, 1.094584, 1.562314, 1.960494, 2.534644", \
                        "0.855119, 0.880459, 0.932869, 1.041409, 1.266379, 1.733549, 2.131349, 2.705189", \
                        "1.103120, 1.131880, 1.189650, 1.302340, 1.527510, 1.994510, 2.392070, 2.965580");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.281185, 0.312818, 0.378573, 0.515501, 0.800388, 1.393375, 1.898966, 2.628848", \
                        "0.281188, 0.312820, 0.378574, 0.515510, 0.800390, 1.393389, 1.898926, 2.628832", \
                        "0.281198, 0.312827, 0.378576, 0.515509, 0.800383, 1.393377, 1.898917, 2.628790", \
                        "0.281216, 0.312820, 0.378578, 0.515505, 0.800385, 1.393376, 1.898974, 2.628830", \
                        "0.281230, 0.312809, 0.378577, 0.515508, 0.800393, 1.393362, 1.898986, 2.628840", \
                        "0.281240, 0.312797, 0.378581, 0.515516, 0.800383, 1.393406, 1.898980, 2.628820", \
                        "0.282790, 0.313690, 0.378960, 0.515580, 0.800400, 1.393400, 1.898990, 2.628850", \
                        "0.297390, 0.326760, 0.388590, 0.519680, 0.800510, 1.393390, 1.899000, 2.628780", \
                        "0.334010, 0.361440, 0.419040, 0.542670, 0.810590, 1.393410, 1.898930, 2.628790");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.050753, 0.055101, 0.063951, 0.081801, 0.117886, 0.192706, 0.256310, 0.347586", \
                        "0.056580, 0.060931, 0.069801, 0.087745, 0.124042, 0.197613, 0.261286, 0.352565", \
                        "0.070050, 0.074387, 0.083252, 0.101237, 0.137677, 0.212004, 0.274554, 0.364181", \
                        "0.101794, 0.105910, 0.114511, 0.132315, 0.168774, 0.243425, 0.306515, 0.397180", \
                        "0.127960, 0.133064, 0.142921, 0.161095, 0.197287, 0.271952, 0.335163, 0.426041", \
                        "0.161280, 0.167605, 0.179799, 0.202154, 0.240913, 0.315301, 0.378521, 0.469527", \
                        "0.257068, 0.267077, 0.286322, 0.321388, 0.381268, 0.477894, 0.545104, 0.635744", \
                        "0.324409, 0.337149, 0.361629, 0.406099, 0.481659, 0.602319, 0.685429, 0.787689", \
                        "0.408350, 0.424740, 0.456170, 0.513050, 0.609120, 0.761240, 0.864990, 0.992020");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.055481, 0.060623, 0.071334, 0.093591, 0.139901, 0.236204, 0.318194, 0.436942", \
                        "0.055336, 0.060498, 0.071239, 0.093545, 0.139822, 0.236146, 0.318316, 0.436907", \
                        "0.054683, 0.059989, 0.070916, 0.093389, 0.139830, 0.236178, 0.318213, 0.436647", \
                        "0.057976, 0.062570, 0.072377, 0.093526, 0.139494, 0.235986, 0.318260, 0.436959", \
                        "0.067279, 0.071203, 0.079775, 0.098740, 0.141251, 0.236044, 0.318234, 0.436787", \
                        "0.083430, 0.087761, 0.096357, 0.112938, 0.150484, 0.238363, 0.318198, 0.436822", \
                        "0.136453, 0.142370, 0.153989, 0.175828, 0.215098, 0.285350, 0.350468, 0.453055", \
                        "0.178670, 0.185830, 0.199790, 0.225790, 0.271750, 0.350050, 0.408140, 0.497580", \
                        "0.236940, 0.245710, 0.262710, 0.294100, 0.349000, 0.440830, 0.507090, 0.592140");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.409464, 0.434380, 0.485813, 0.592084, 0.812080, 1.270327, 2.224327", \
                        "0.414042, 0.439060, 0.490735, 0.597679, 0.818486, 1.274441, 2.227911", \
                        "0.427632, 0.452723, 0.504613, 0.611979, 0.833637, 1.291943, 2.241833", \
                        "0.463423, 0.488477, 0.540408, 0.647976, 0.870223, 1.330008, 2.283198", \
                        "0.550642, 0.575591, 0.627408, 0.734798, 0.957011, 1.417371, 2.372491", \
                        "0.748974, 0.773884, 0.825614, 0.932734, 1.154544, 1.614514, 2.570104", \
                        "1.199030, 1.225670, 1.279130, 1.386510, 1.608380, 2.068160, 3.023380");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.311723, 0.342981, 0.407838, 0.542644, 0.822672, 1.404909, 2.617090", \
                        "0.311726, 0.342983, 0.407836, 0.542652, 0.822670, 1.404877, 2.617058", \
                        "0.311733, 0.342986, 0.407832, 0.542653, 0.822679, 1.404897, 2.617000", \
                        "0.311743, 0.342986, 0.407821, 0.542659, 0.822668, 1.404910, 2.617050", \
                        "0.311764, 0.342958, 0.407824, 0.542652, 0.822674, 1.404889, 2.617060", \
                        "0.311910, 0.343040, 0.407890, 0.542670, 0.822660, 1.404920, 2.617080", \
                        "0.348490, 0.376270, 0.434840, 0.559450, 0.827110, 1.404880, 2.617090");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.056491, 0.060836, 0.069691, 0.087564, 0.123686, 0.198508, 0.353421", \
                        "0.062704, 0.067050, 0.075913, 0.093866, 0.130155, 0.203300, 0.358070", \
                        "0.075763, 0.080112, 0.088991, 0.106994, 0.143529, 0.218358, 0.369143", \
                        "0.104802, 0.109123, 0.117948, 0.135940, 0.172529, 0.247371, 0.402116", \
                        "0.162245, 0.167856, 0.178853, 0.199763, 0.238594, 0.313775, 0.468609", \
                        "0.262967, 0.271513, 0.288019, 0.318333, 0.371212, 0.461464, 0.621394", \
                        "0.430470, 0.444560, 0.471650, 0.520890, 0.604550, 0.738210, 0.947740");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0411752");
                values ("0.055425, 0.060572, 0.071288, 0.093576, 0.139830, 0.236080, 0.436800", \
                        "0.055379, 0.060528, 0.071250, 0.093531, 0.139859, 0.236194, 0.436951", \
                        "0.055143, 0.060339, 0.071126, 0.093469, 0.139791, 0.235960, 0.436838", \
                        "0.056826, 0.061709, 0.071979, 0.093680, 0.139713, 0.236149, 0.436953", \
                        "0.072555, 0.077071, 0.086351, 0.105201, 0.146457, 0.237937, 0.436858", \
                        "0.111198, 0.116554, 0.127256, 0.148142, 0.188456, 0.267790, 0.448277", \
                        "0.189230, 0.196730, 0.211410, 0.238880, 0.288160, 0.375880, 0.539660");
            }
        }
        timing () {
            related_pin : "C1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.320245, 0.345335, 0.397149, 0.504018, 0.724881, 1.183437, 1.574207, 2.137337", \
                        "0.323770, 0.348980, 0.401081, 0.508650, 0.730221, 1.187361, 1.577911, 2.141261", \
                        "0.335175, 0.360427, 0.412662, 0.520633, 0.743208, 1.202673, 1.592853, 2.153393", \
                        "0.367224, 0.392384, 0.444510, 0.552454, 0.775402, 1.236248, 1.627408, 2.190488", \
                        "0.447897, 0.472920, 0.524829, 0.632378, 0.854911, 1.315891, 1.707671, 2.272101", \
                        "0.639164, 0.664074, 0.715774, 0.822874, 1.044704, 1.504824, 1.896334, 2.460834", \
                        "0.818019, 0.841379, 0.892169, 0.998909, 1.220269, 1.679819, 2.071009, 2.635239", \
                        "1.077420, 1.105830, 1.161810, 1.268100, 1.488090, 1.946790, 2.337560, 2.901390");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.311661, 0.342938, 0.407818, 0.542642, 0.822671, 1.404913, 1.901032, 2.617054", \
                        "0.311653, 0.342933, 0.407812, 0.542648, 0.822674, 1.404900, 1.900987, 2.617000", \
                        "0.311629, 0.342917, 0.407802, 0.542645, 0.822679, 1.404910, 1.900993, 2.617079", \
                        "0.311555, 0.342856, 0.407769, 0.542637, 0.822669, 1.404898, 1.901044, 2.617060", \
                        "0.310916, 0.342396, 0.407583, 0.542618, 0.822662, 1.404909, 1.901050, 2.617080", \
                        "0.309340, 0.339670, 0.403690, 0.539890, 0.822620, 1.404900, 1.901040, 2.617050", \
                        "0.332210, 0.359740, 0.418320, 0.544550, 0.820150, 1.404920, 1.901020, 2.617080", \
                        "0.392870, 0.417410, 0.468370, 0.581050, 0.833970, 1.403790, 1.901070, 2.617090");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.027595, 0.030089, 0.035214, 0.045665, 0.067191, 0.112678, 0.151812, 0.207893", \
                        "0.033733, 0.036252, 0.041433, 0.052034, 0.073808, 0.117938, 0.156973, 0.213130", \
                        "0.047988, 0.050517, 0.055731, 0.066427, 0.088374, 0.133470, 0.171391, 0.225720", \
                        "0.076326, 0.080054, 0.087053, 0.099424, 0.121558, 0.166914, 0.205545, 0.260930", \
                        "0.122682, 0.128768, 0.140147, 0.160102, 0.192745, 0.243548, 0.282240, 0.337908", \
                        "0.197824, 0.207986, 0.226916, 0.259846, 0.313068, 0.394125, 0.448094, 0.513544", \
                        "0.250619, 0.263919, 0.288599, 0.331319, 0.399869, 0.503339, 0.571919, 0.654179", \
                        "0.315880, 0.333500, 0.366030, 0.421950, 0.510900, 0.643890, 0.731230, 0.835640");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.030522, 0.034050, 0.041253, 0.055813, 0.085424, 0.146164, 0.197799, 0.271840", \
                        "0.030521, 0.034054, 0.041241, 0.055811, 0.085470, 0.146267, 0.197758, 0.271936", \
                        "0.031999, 0.035141, 0.041754, 0.055815, 0.085419, 0.146058, 0.197788, 0.271843", \
                        "0.045296, 0.047073, 0.051631, 0.062623, 0.088068, 0.146292, 0.197754, 0.271787", \
                        "0.077721, 0.080097, 0.085062, 0.095023, 0.113898, 0.159924, 0.204711, 0.273673", \
                        "0.138310, 0.141270, 0.147629, 0.160783, 0.186073, 0.231146, 0.264126, 0.317215", \
                        "0.187360, 0.190570, 0.197640, 0.212690, 0.242220, 0.295160, 0.334100, 0.382560", \
                        "0.256580, 0.259890, 0.267550, 0.284540, 0.318960, 0.381460, 0.427510, 0.486510");
            }
        }
    }
}
