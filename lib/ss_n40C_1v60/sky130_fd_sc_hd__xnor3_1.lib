/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__xnor3_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0020265;
        rise_capacitance : 0.0021242;
        fall_capacitance : 0.0019287;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0052115;
        rise_capacitance : 0.0053591;
        fall_capacitance : 0.0050640;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C") {
        direction : "input";
        capacitance : 0.0032502;
        rise_capacitance : 0.0033740;
        fall_capacitance : 0.0031264;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)";
        max_capacitance : 0.0831589;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!B&C) | (B&!C)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.275513, 0.290067, 0.322751, 0.395375, 0.567430, 1.001107, 2.109557", \
                        "0.281677, 0.296236, 0.328928, 0.401589, 0.573750, 1.006851, 2.115311", \
                        "0.295602, 0.310193, 0.342887, 0.415563, 0.587829, 1.021173, 2.127323", \
                        "0.327380, 0.341953, 0.374652, 0.447335, 0.619640, 1.053328, 2.160798", \
                        "0.397821, 0.412415, 0.445128, 0.517803, 0.690003, 1.123781, 2.232101", \
                        "0.539754, 0.554574, 0.587564, 0.660444, 0.832494, 1.266114, 2.374534", \
                        "0.794410, 0.810520, 0.845810, 0.921440, 1.094780, 1.528530, 2.636930");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.053043, 0.067155, 0.101082, 0.185718, 0.408782, 0.994085, 2.497340", \
                        "0.053044, 0.067157, 0.101079, 0.185719, 0.408776, 0.994069, 2.497390", \
                        "0.053050, 0.067163, 0.101088, 0.185725, 0.408775, 0.994082, 2.497410", \
                        "0.053068, 0.067181, 0.101110, 0.185745, 0.408784, 0.994055, 2.497420", \
                        "0.053098, 0.067233, 0.101202, 0.185802, 0.408772, 0.994049, 2.497340", \
                        "0.054180, 0.068290, 0.102140, 0.186320, 0.408820, 0.994020, 2.497360", \
                        "0.059840, 0.074390, 0.108560, 0.191580, 0.411220, 0.994490, 2.497410");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.663792, 0.677281, 0.704132, 0.754062, 0.846588, 1.030537, 1.432797", \
                        "0.670990, 0.684482, 0.711344, 0.761311, 0.854052, 1.036301, 1.437201", \
                        "0.688292, 0.701795, 0.728702, 0.778660, 0.871533, 1.054903, 1.452993", \
                        "0.729006, 0.742516, 0.769455, 0.819392, 0.912338, 1.096148, 1.496888", \
                        "0.823851, 0.837381, 0.864311, 0.914201, 1.007191, 1.191201, 1.593121", \
                        "1.043644, 1.057144, 1.083964, 1.133794, 1.226794, 1.410934, 1.813404", \
                        "1.545120, 1.558600, 1.585370, 1.635130, 1.728160, 1.912530, 2.315750");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.061288, 0.068558, 0.084717, 0.120610, 0.201215, 0.388324, 0.863540", \
                        "0.061289, 0.068557, 0.084718, 0.120605, 0.201222, 0.388393, 0.863690", \
                        "0.061290, 0.068559, 0.084721, 0.120605, 0.201187, 0.388379, 0.863770", \
                        "0.061293, 0.068560, 0.084724, 0.120610, 0.201233, 0.388340, 0.863500", \
                        "0.061290, 0.068560, 0.084740, 0.120640, 0.201240, 0.388410, 0.863730", \
                        "0.061290, 0.068580, 0.084770, 0.120740, 0.201340, 0.388400, 0.863830", \
                        "0.061480, 0.068770, 0.085010, 0.120970, 0.201570, 0.388460, 0.863880");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!B&!C) | (B&C)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.541543, 0.557202, 0.591689, 0.666834, 0.840886, 1.275727, 2.385237", \
                        "0.548647, 0.564310, 0.598807, 0.673974, 0.848249, 1.281441, 2.389311", \
                        "0.565788, 0.581442, 0.615947, 0.691129, 0.865539, 1.299813, 2.404663", \
                        "0.606396, 0.622063, 0.656563, 0.731760, 0.906238, 1.340958, 2.447878", \
                        "0.701558, 0.717228, 0.751711, 0.826921, 1.001421, 1.436321, 2.544541", \
                        "0.923064, 0.938734, 0.973214, 1.048434, 1.222964, 1.658044, 2.768284", \
                        "1.412160, 1.427840, 1.462360, 1.537600, 1.712110, 2.147110, 3.255830");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.057831, 0.072196, 0.106499, 0.191225, 0.412856, 0.996026, 2.498290", \
                        "0.057832, 0.072198, 0.106500, 0.191228, 0.412846, 0.996030, 2.498230", \
                        "0.057835, 0.072199, 0.106503, 0.191227, 0.412847, 0.996037, 2.498290", \
                        "0.057842, 0.072202, 0.106506, 0.191223, 0.412848, 0.996030, 2.498220", \
                        "0.057847, 0.072207, 0.106510, 0.191227, 0.412850, 0.996020, 2.498290", \
                        "0.057860, 0.072220, 0.106520, 0.191240, 0.412870, 0.996070, 2.498280", \
                        "0.058000, 0.072340, 0.106620, 0.191340, 0.412890, 0.996060, 2.498280");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.744851, 0.759538, 0.788415, 0.841547, 0.939624, 1.130247, 1.538277", \
                        "0.750958, 0.765646, 0.794525, 0.847696, 0.945885, 1.136231, 1.543801", \
                        "0.764906, 0.779592, 0.808471, 0.861663, 0.959943, 1.150483, 1.557223", \
                        "0.797387, 0.812069, 0.840915, 0.894148, 0.992528, 1.183548, 1.593218", \
                        "0.871271, 0.885931, 0.914801, 0.968031, 1.066421, 1.257501, 1.666181", \
                        "1.012974, 1.027654, 1.056534, 1.109764, 1.208164, 1.399314, 1.807874", \
                        "1.252790, 1.267470, 1.296360, 1.349610, 1.448040, 1.639220, 2.047430");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.068184, 0.075471, 0.091976, 0.129245, 0.212357, 0.400358, 0.871580", \
                        "0.068184, 0.075470, 0.091977, 0.129239, 0.212358, 0.400409, 0.871640", \
                        "0.068185, 0.075470, 0.091977, 0.129247, 0.212369, 0.400400, 0.871610", \
                        "0.068188, 0.075470, 0.091983, 0.129249, 0.212370, 0.400390, 0.871630", \
                        "0.068190, 0.075480, 0.091980, 0.129260, 0.212360, 0.400380, 0.871610", \
                        "0.068210, 0.075500, 0.092020, 0.129300, 0.212380, 0.400450, 0.871600", \
                        "0.068290, 0.075590, 0.092150, 0.129470, 0.212550, 0.400420, 0.871440");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&C) | (A&!C)";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.231073, 0.245902, 0.278999, 0.308368, 0.352502, 0.525477, 0.960380, 2.068877", \
                        "0.237942, 0.252787, 0.285902, 0.315284, 0.359449, 0.532784, 0.967081, 2.074071", \
                        "0.252912, 0.267762, 0.300885, 0.330277, 0.374452, 0.547818, 0.981943, 2.086753", \
                        "0.282539, 0.297396, 0.330545, 0.359940, 0.404109, 0.577510, 1.012178, 2.119858", \
                        "0.308256, 0.323133, 0.356272, 0.385646, 0.429780, 0.603076, 1.037665, 2.145655", \
                        "0.348365, 0.362775, 0.395158, 0.424120, 0.468188, 0.641346, 1.075991, 2.184971", \
                        "0.407949, 0.422367, 0.454727, 0.483644, 0.527357, 0.700080, 1.134380, 2.242910", \
                        "0.488704, 0.503504, 0.536474, 0.565754, 0.609654, 0.782334, 1.216594, 2.325254", \
                        "0.733350, 0.749450, 0.784280, 0.814480, 0.859260, 1.033230, 1.468550, 2.576990");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.054185, 0.068231, 0.102150, 0.134739, 0.186970, 0.409903, 0.994588, 2.497231", \
                        "0.054201, 0.068249, 0.102166, 0.134756, 0.186983, 0.409909, 0.994566, 2.497271", \
                        "0.054244, 0.068294, 0.102213, 0.134805, 0.187028, 0.409929, 0.994575, 2.497270", \
                        "0.054309, 0.068357, 0.102293, 0.134888, 0.187110, 0.409951, 0.994575, 2.497270", \
                        "0.054291, 0.068344, 0.102292, 0.134903, 0.187129, 0.409955, 0.994581, 2.497280", \
                        "0.052410, 0.066458, 0.100587, 0.134854, 0.187097, 0.409914, 0.994555, 2.497240", \
                        "0.052624, 0.066605, 0.100654, 0.133498, 0.186127, 0.409745, 0.994630, 2.497480", \
                        "0.054430, 0.068440, 0.102400, 0.134960, 0.187140, 0.409890, 0.994660, 2.497450", \
                        "0.061060, 0.074760, 0.107870, 0.139760, 0.191160, 0.412910, 0.996200, 2.497480");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.664904, 0.679582, 0.708414, 0.730961, 0.761444, 0.859783, 1.050467, 1.459007", \
                        "0.670097, 0.684769, 0.713603, 0.736159, 0.766646, 0.864794, 1.054221, 1.460761", \
                        "0.685313, 0.699983, 0.728795, 0.751373, 0.781879, 0.880099, 1.070643, 1.474313", \
                        "0.723167, 0.737833, 0.766611, 0.789212, 0.819723, 0.918008, 1.108838, 1.515528", \
                        "0.758757, 0.773420, 0.802190, 0.824783, 0.855285, 0.953585, 1.144515, 1.551765", \
                        "0.813361, 0.827981, 0.856771, 0.879341, 0.909861, 1.008171, 1.199231, 1.607111", \
                        "0.895960, 0.910610, 0.939410, 0.961980, 0.992470, 1.090770, 1.281860, 1.689540", \
                        "1.016934, 1.031574, 1.060364, 1.082894, 1.113374, 1.211674, 1.402894, 1.811484", \
                        "1.469860, 1.484480, 1.513240, 1.535780, 1.566250, 1.664570, 1.855870, 2.264650");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.067838, 0.075127, 0.091684, 0.106631, 0.129060, 0.212229, 0.400273, 0.871520", \
                        "0.067838, 0.075128, 0.091686, 0.106631, 0.129055, 0.212246, 0.400267, 0.871580", \
                        "0.067839, 0.075128, 0.091688, 0.106633, 0.129057, 0.212236, 0.400258, 0.871440", \
                        "0.067840, 0.075127, 0.091691, 0.106637, 0.129067, 0.212256, 0.400290, 0.871610", \
                        "0.067837, 0.075126, 0.091693, 0.106644, 0.129074, 0.212260, 0.400230, 0.871310", \
                        "0.067830, 0.075120, 0.091700, 0.106650, 0.129090, 0.212270, 0.400360, 0.871330", \
                        "0.067840, 0.075130, 0.091690, 0.106650, 0.129110, 0.212290, 0.400350, 0.871530", \
                        "0.067830, 0.075120, 0.091710, 0.106690, 0.129160, 0.212370, 0.400380, 0.871610", \
                        "0.068120, 0.075420, 0.092000, 0.106950, 0.129420, 0.212510, 0.400360, 0.871570");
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
                values ("0.372711, 0.388308, 0.422643, 0.497603, 0.671763, 1.106217, 2.214147", \
                        "0.378162, 0.393756, 0.428090, 0.503043, 0.677124, 1.110551, 2.217211", \
                        "0.393945, 0.409512, 0.443845, 0.518801, 0.692937, 1.127093, 2.232013", \
                        "0.433156, 0.448727, 0.483047, 0.558009, 0.732218, 1.166698, 2.273858", \
                        "0.525610, 0.541174, 0.575486, 0.650463, 0.824731, 1.259531, 2.367841", \
                        "0.726724, 0.742314, 0.776664, 0.851684, 1.025984, 1.460804, 2.569544", \
                        "1.100450, 1.116080, 1.150500, 1.225550, 1.399820, 1.834590, 2.943400");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.057476, 0.071813, 0.106065, 0.190761, 0.412500, 0.995957, 2.498270", \
                        "0.057460, 0.071797, 0.106050, 0.190754, 0.412516, 0.995959, 2.498310", \
                        "0.057442, 0.071771, 0.106032, 0.190741, 0.412525, 0.995961, 2.498280", \
                        "0.057423, 0.071751, 0.106011, 0.190739, 0.412527, 0.995975, 2.498310", \
                        "0.057418, 0.071751, 0.106010, 0.190757, 0.412537, 0.995980, 2.498310", \
                        "0.057530, 0.071870, 0.106140, 0.190840, 0.412590, 0.995990, 2.498260", \
                        "0.057730, 0.072100, 0.106390, 0.190940, 0.412620, 0.995930, 2.498290");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.567648, 0.582315, 0.611301, 0.664318, 0.761801, 0.952523, 1.359017", \
                        "0.573546, 0.588228, 0.617209, 0.670234, 0.767595, 0.955988, 1.359001", \
                        "0.585997, 0.600707, 0.629692, 0.682720, 0.780132, 0.968743, 1.368153", \
                        "0.611396, 0.626111, 0.655064, 0.708057, 0.805535, 0.994968, 1.400998", \
                        "0.675503, 0.690181, 0.719042, 0.771961, 0.869461, 1.059021, 1.466731", \
                        "0.833794, 0.848444, 0.877284, 0.930234, 1.027894, 1.217774, 1.625334", \
                        "1.049750, 1.064340, 1.093030, 1.145760, 1.243020, 1.432580, 1.840170");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.067651, 0.075093, 0.091689, 0.128669, 0.210944, 0.398166, 0.869695", \
                        "0.067650, 0.075092, 0.091689, 0.128674, 0.210926, 0.398181, 0.869986", \
                        "0.067632, 0.075073, 0.091672, 0.128666, 0.210929, 0.398140, 0.870010", \
                        "0.067568, 0.075003, 0.091613, 0.128644, 0.210935, 0.398154, 0.870040", \
                        "0.067452, 0.074905, 0.091579, 0.128672, 0.210950, 0.398200, 0.870020", \
                        "0.067540, 0.075030, 0.091770, 0.128920, 0.211160, 0.398230, 0.870030", \
                        "0.067150, 0.074620, 0.091340, 0.128390, 0.210370, 0.397760, 0.869670");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&B) | (A&!B)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.141972, 0.156114, 0.187905, 0.259387, 0.430411, 0.863309, 1.969687", \
                        "0.147520, 0.161670, 0.193491, 0.265110, 0.436391, 0.868653, 1.974661", \
                        "0.160596, 0.174749, 0.206575, 0.278293, 0.449849, 0.882411, 1.986753", \
                        "0.190893, 0.205001, 0.236793, 0.308572, 0.480416, 0.913568, 2.020238", \
                        "0.257312, 0.271408, 0.303175, 0.374953, 0.546958, 0.980551, 2.087851", \
                        "0.371330, 0.385592, 0.417786, 0.490714, 0.664414, 1.098264, 2.205774", \
                        "0.453569, 0.468109, 0.500509, 0.573309, 0.747459, 1.182799, 2.290459", \
                        "0.557050, 0.572360, 0.605540, 0.678640, 0.852210, 1.289500, 2.397440");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.051723, 0.065657, 0.099634, 0.185298, 0.409716, 0.994828, 2.497271", \
                        "0.051736, 0.065671, 0.099642, 0.185287, 0.409716, 0.994835, 2.497211", \
                        "0.051726, 0.065667, 0.099648, 0.185284, 0.409708, 0.994827, 2.497281", \
                        "0.051642, 0.065605, 0.099603, 0.185244, 0.409673, 0.994827, 2.497280", \
                        "0.051727, 0.065579, 0.099443, 0.185038, 0.409544, 0.994800, 2.497280", \
                        "0.053002, 0.066895, 0.101170, 0.187933, 0.411530, 0.994840, 2.497270", \
                        "0.055550, 0.068880, 0.102260, 0.187970, 0.413500, 0.996600, 2.497310", \
                        "0.061040, 0.073480, 0.105260, 0.189030, 0.413560, 0.998780, 2.497630");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.326224, 0.340294, 0.368099, 0.419830, 0.516488, 0.707129, 1.114607", \
                        "0.330542, 0.344584, 0.372446, 0.424285, 0.521197, 0.710720, 1.116211", \
                        "0.342015, 0.356004, 0.383825, 0.435687, 0.532747, 0.722538, 1.124373", \
                        "0.373127, 0.387053, 0.414807, 0.466626, 0.563726, 0.753875, 1.160178", \
                        "0.452997, 0.466883, 0.494523, 0.546227, 0.643305, 0.833591, 1.240941", \
                        "0.647314, 0.660774, 0.687814, 0.738924, 0.835564, 1.025644, 1.433644", \
                        "0.831329, 0.844339, 0.870409, 0.920149, 1.015479, 1.204639, 1.611969", \
                        "1.088600, 1.103400, 1.132050, 1.183400, 1.278580, 1.467100, 1.874420");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.063018, 0.071000, 0.088745, 0.127595, 0.211819, 0.400249, 0.871665", \
                        "0.062955, 0.070941, 0.088682, 0.127518, 0.211763, 0.400208, 0.871550", \
                        "0.062807, 0.070801, 0.088548, 0.127386, 0.211635, 0.400159, 0.871341", \
                        "0.062517, 0.070531, 0.088316, 0.127178, 0.211472, 0.400068, 0.871451", \
                        "0.061887, 0.069973, 0.087880, 0.126847, 0.211193, 0.399851, 0.871500", \
                        "0.059360, 0.067660, 0.085900, 0.125280, 0.210040, 0.399200, 0.871100", \
                        "0.058560, 0.066030, 0.083230, 0.122220, 0.207480, 0.397620, 0.870620", \
                        "0.069090, 0.076320, 0.091890, 0.126650, 0.208080, 0.397100, 0.870290");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.266765, 0.281926, 0.315621, 0.389907, 0.563531, 0.998417, 2.106987", \
                        "0.273415, 0.288582, 0.322279, 0.396595, 0.570407, 1.003751, 2.110661", \
                        "0.289952, 0.305121, 0.338834, 0.413171, 0.587078, 1.021393, 2.125293", \
                        "0.329856, 0.345032, 0.378734, 0.453092, 0.627059, 1.061698, 2.168958", \
                        "0.423491, 0.438666, 0.472393, 0.546784, 0.720795, 1.155561, 2.264581", \
                        "0.633174, 0.648344, 0.682074, 0.756484, 0.930484, 1.365214, 2.473674", \
                        "1.037670, 1.052810, 1.086560, 1.161020, 1.334940, 1.769640, 2.878590");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.055528, 0.069904, 0.104345, 0.189581, 0.412152, 0.995993, 2.498244", \
                        "0.055531, 0.069905, 0.104346, 0.189582, 0.412165, 0.995989, 2.498310", \
                        "0.055536, 0.069907, 0.104344, 0.189582, 0.412157, 0.995994, 2.498310", \
                        "0.055538, 0.069908, 0.104342, 0.189580, 0.412167, 0.995998, 2.498320", \
                        "0.055546, 0.069911, 0.104344, 0.189570, 0.412170, 0.995975, 2.498260", \
                        "0.055490, 0.069870, 0.104300, 0.189530, 0.412160, 0.996000, 2.498320", \
                        "0.055550, 0.069970, 0.104460, 0.189610, 0.412120, 0.996030, 2.498330");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.358114, 0.372653, 0.401337, 0.453899, 0.550782, 0.741970, 1.151417", \
                        "0.366796, 0.381328, 0.410043, 0.462686, 0.559831, 0.750438, 1.152961", \
                        "0.384540, 0.399118, 0.427852, 0.480503, 0.577084, 0.764359, 1.160893", \
                        "0.416322, 0.430937, 0.459662, 0.512301, 0.609408, 0.798695, 1.200828", \
                        "0.473908, 0.488375, 0.516877, 0.569381, 0.666569, 0.856091, 1.267291", \
                        "0.590074, 0.604124, 0.632084, 0.684124, 0.781024, 0.970464, 1.379274", \
                        "0.780990, 0.794970, 0.822720, 0.874270, 0.970360, 1.158340, 1.564250");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.065620, 0.073065, 0.089808, 0.127301, 0.210148, 0.397721, 0.869905", \
                        "0.065659, 0.073108, 0.089861, 0.127342, 0.210161, 0.397776, 0.869785", \
                        "0.065700, 0.073152, 0.089925, 0.127419, 0.210194, 0.397761, 0.869650", \
                        "0.065644, 0.073126, 0.089967, 0.127507, 0.210243, 0.397795, 0.869829", \
                        "0.065160, 0.072827, 0.089919, 0.127578, 0.210306, 0.397790, 0.869770", \
                        "0.062370, 0.070440, 0.088130, 0.126410, 0.209560, 0.397360, 0.869700", \
                        "0.061660, 0.069630, 0.087200, 0.125250, 0.207880, 0.394610, 0.867570");
            }
        }
    }
}
