/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__nand2_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0021436;
        rise_capacitance : 0.0022541;
        fall_capacitance : 0.0020332;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0020937;
        rise_capacitance : 0.0021988;
        fall_capacitance : 0.0019887;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.0893859;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.045955, 0.056189, 0.081702, 0.146139, 0.209573, 0.311403, 0.739937, 1.164967, 1.850167", \
                        "0.052278, 0.062596, 0.088422, 0.153345, 0.217048, 0.319168, 0.746410, 1.170201, 1.855431", \
                        "0.068574, 0.078757, 0.104603, 0.169956, 0.233973, 0.336438, 0.764986, 1.189543, 1.871713", \
                        "0.108446, 0.118358, 0.143828, 0.209102, 0.273332, 0.376129, 0.805590, 1.230998, 1.915058", \
                        "0.144211, 0.155400, 0.180603, 0.245596, 0.309790, 0.412668, 0.842535, 1.268265, 1.952885", \
                        "0.193095, 0.207605, 0.236982, 0.301589, 0.365633, 0.468472, 0.898621, 1.324641, 2.009721", \
                        "0.353186, 0.378179, 0.428053, 0.516034, 0.581324, 0.683704, 1.113684, 1.540064, 2.225794", \
                        "0.481619, 0.514779, 0.580469, 0.695029, 0.776549, 0.881829, 1.311229, 1.737549, 2.423439", \
                        "0.659690, 0.704010, 0.791130, 0.941390, 1.047250, 1.178670, 1.611850, 2.037890, 2.723740");
            }
            rise_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.038008, 0.050945, 0.084531, 0.171659, 0.258208, 0.397569, 0.983188, 1.564826, 2.501390", \
                        "0.038006, 0.050944, 0.084529, 0.171661, 0.258212, 0.397556, 0.983195, 1.564859, 2.501327", \
                        "0.037999, 0.050944, 0.084530, 0.171656, 0.258203, 0.397567, 0.983213, 1.564838, 2.501349", \
                        "0.040884, 0.052187, 0.084524, 0.171659, 0.258211, 0.397569, 0.983216, 1.564841, 2.501355", \
                        "0.048839, 0.058265, 0.086748, 0.171662, 0.258214, 0.397561, 0.983214, 1.564861, 2.501410", \
                        "0.063813, 0.072369, 0.095928, 0.172794, 0.258214, 0.397570, 0.983180, 1.564838, 2.501400", \
                        "0.112374, 0.125541, 0.152717, 0.209203, 0.276870, 0.401700, 0.983220, 1.564840, 2.501400", \
                        "0.151490, 0.167860, 0.201380, 0.263610, 0.318400, 0.426580, 0.983230, 1.564880, 2.501320", \
                        "0.206320, 0.226660, 0.268250, 0.344620, 0.402020, 0.489800, 0.990580, 1.564860, 2.501310");
            }
            cell_fall ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.029382, 0.035311, 0.050296, 0.088551, 0.126360, 0.187101, 0.443079, 0.697117, 1.106377", \
                        "0.034736, 0.040767, 0.055901, 0.094315, 0.132215, 0.193096, 0.448559, 0.702117, 1.111371", \
                        "0.047643, 0.053690, 0.068975, 0.107598, 0.145598, 0.206595, 0.462279, 0.715683, 1.122983", \
                        "0.073332, 0.081853, 0.099715, 0.138436, 0.176524, 0.237619, 0.493640, 0.747590, 1.156108", \
                        "0.091584, 0.102284, 0.124578, 0.166932, 0.204988, 0.266090, 0.522195, 0.776260, 1.185055", \
                        "0.114770, 0.128314, 0.156348, 0.208629, 0.248479, 0.309476, 0.565553, 0.819691, 1.228651", \
                        "0.180538, 0.202917, 0.248411, 0.331170, 0.392411, 0.471464, 0.731904, 0.985824, 1.394814", \
                        "0.225289, 0.254569, 0.313429, 0.418919, 0.496079, 0.594809, 0.885039, 1.138379, 1.547059", \
                        "0.278630, 0.317430, 0.394480, 0.530300, 0.628370, 0.752740, 1.109840, 1.370980, 1.778780");
            }
            fall_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.022439, 0.029824, 0.048917, 0.098301, 0.147299, 0.226200, 0.557633, 0.886771, 1.416730", \
                        "0.022400, 0.029808, 0.048914, 0.098305, 0.147312, 0.226178, 0.557638, 0.886810, 1.416639", \
                        "0.023489, 0.030184, 0.048837, 0.098305, 0.147316, 0.226175, 0.557644, 0.886787, 1.416725", \
                        "0.034477, 0.040548, 0.054877, 0.099053, 0.147290, 0.226203, 0.557643, 0.886804, 1.416640", \
                        "0.043877, 0.050859, 0.066238, 0.104787, 0.149122, 0.226193, 0.557640, 0.886735, 1.416719", \
                        "0.056930, 0.065206, 0.083018, 0.119659, 0.158719, 0.229423, 0.557644, 0.886766, 1.416641", \
                        "0.100159, 0.112251, 0.137660, 0.186735, 0.225634, 0.280727, 0.564390, 0.886780, 1.416810", \
                        "0.135710, 0.150390, 0.181060, 0.239670, 0.285320, 0.347260, 0.597530, 0.895300, 1.416830", \
                        "0.186510, 0.204350, 0.241410, 0.311810, 0.366200, 0.438940, 0.678780, 0.942810, 1.426750");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.1517365");
                values ("0.059011, 0.068986, 0.094290, 0.158738, 0.222242, 0.324188, 0.752796, 1.863087", \
                        "0.065802, 0.075860, 0.101324, 0.166002, 0.229679, 0.331810, 0.759031, 1.867931", \
                        "0.082436, 0.092523, 0.118106, 0.183051, 0.246904, 0.349260, 0.777671, 1.883993", \
                        "0.122325, 0.132348, 0.157866, 0.222899, 0.286897, 0.389456, 0.818535, 1.927518", \
                        "0.159451, 0.169370, 0.194785, 0.259733, 0.323741, 0.426361, 0.855705, 1.965465", \
                        "0.213496, 0.225262, 0.251210, 0.315984, 0.379937, 0.482558, 0.912091, 2.022471", \
                        "0.389846, 0.409655, 0.451974, 0.532084, 0.596084, 0.698464, 1.127934, 2.239044", \
                        "0.531049, 0.557049, 0.612379, 0.716229, 0.793229, 0.896779, 1.325869, 2.437049", \
                        "0.726650, 0.761030, 0.833880, 0.969540, 1.069280, 1.195640, 1.626830, 2.737780");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.1517365");
                values ("0.047556, 0.060545, 0.094200, 0.181449, 0.268087, 0.407540, 0.993279, 2.511200", \
                        "0.047557, 0.060546, 0.094199, 0.181455, 0.268096, 0.407550, 0.993281, 2.511209", \
                        "0.047556, 0.060545, 0.094200, 0.181453, 0.268092, 0.407549, 0.993296, 2.511183", \
                        "0.047919, 0.060475, 0.094198, 0.181450, 0.268087, 0.407548, 0.993308, 2.511202", \
                        "0.052443, 0.063661, 0.094763, 0.181456, 0.268096, 0.407551, 0.993312, 2.511170", \
                        "0.064408, 0.073816, 0.101044, 0.181753, 0.268099, 0.407545, 0.993280, 2.511170", \
                        "0.110871, 0.124200, 0.151855, 0.212326, 0.283110, 0.410420, 0.993320, 2.511150", \
                        "0.147880, 0.164730, 0.199200, 0.262680, 0.321120, 0.432780, 0.993320, 2.511210", \
                        "0.199280, 0.220690, 0.264080, 0.342540, 0.400920, 0.492470, 0.999620, 2.511230");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.1517365");
                values ("0.034942, 0.040797, 0.055700, 0.093919, 0.131751, 0.192495, 0.448517, 1.111807", \
                        "0.040883, 0.046814, 0.061826, 0.100154, 0.138028, 0.198882, 0.454073, 1.116461", \
                        "0.053706, 0.059725, 0.074887, 0.113388, 0.151357, 0.212356, 0.468350, 1.127763", \
                        "0.079876, 0.087178, 0.103870, 0.142730, 0.180836, 0.241946, 0.498071, 1.161628", \
                        "0.100100, 0.108814, 0.128109, 0.169385, 0.207638, 0.268868, 0.525155, 1.188515", \
                        "0.126765, 0.137612, 0.160975, 0.208267, 0.248162, 0.309620, 0.566209, 1.229761", \
                        "0.206362, 0.224351, 0.261970, 0.332589, 0.386647, 0.460194, 0.722604, 1.387094", \
                        "0.263699, 0.287429, 0.336449, 0.426539, 0.493589, 0.581339, 0.864949, 1.530739", \
                        "0.335850, 0.367620, 0.432410, 0.549240, 0.634480, 0.743470, 1.072430, 1.748210");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.1517365");
                values ("0.022474, 0.029840, 0.048919, 0.098305, 0.147315, 0.226200, 0.557625, 1.416800", \
                        "0.022478, 0.029841, 0.048919, 0.098298, 0.147305, 0.226179, 0.557582, 1.416721", \
                        "0.022828, 0.029974, 0.048935, 0.098300, 0.147300, 0.226174, 0.557573, 1.416655", \
                        "0.028838, 0.035288, 0.051991, 0.098755, 0.147306, 0.226194, 0.557634, 1.416686", \
                        "0.035148, 0.041995, 0.058519, 0.101978, 0.148452, 0.226193, 0.557644, 1.416762", \
                        "0.044629, 0.052173, 0.069644, 0.110831, 0.154083, 0.228305, 0.557649, 1.416622", \
                        "0.077346, 0.087756, 0.110207, 0.156461, 0.197190, 0.260351, 0.562300, 1.416780", \
                        "0.104350, 0.116970, 0.143730, 0.196330, 0.239940, 0.304650, 0.583120, 1.416700", \
                        "0.142910, 0.158280, 0.190580, 0.252430, 0.301420, 0.370730, 0.635670, 1.424230");
            }
        }
    }
}
