/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__buf_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__buf_1") {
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
        capacitance : 0.0019863;
        rise_capacitance : 0.0020512;
        fall_capacitance : 0.0019214;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.1213382;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.049897, 0.056846, 0.073274, 0.113150, 0.212135, 0.459869, 1.079867", \
                        "0.054615, 0.061552, 0.078010, 0.118009, 0.217244, 0.465139, 1.084691", \
                        "0.065662, 0.072583, 0.089081, 0.129249, 0.228577, 0.476316, 1.095613", \
                        "0.084635, 0.091726, 0.108463, 0.148760, 0.248389, 0.496688, 1.119198", \
                        "0.109740, 0.117230, 0.134213, 0.174731, 0.274737, 0.522962, 1.143831", \
                        "0.137086, 0.145923, 0.164148, 0.204900, 0.304765, 0.553474, 1.173444", \
                        "0.147564, 0.157729, 0.177579, 0.218989, 0.318719, 0.567279, 1.187409", \
                        "0.151540, 0.163450, 0.186020, 0.229140, 0.328870, 0.577240, 1.197160");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.022593, 0.031400, 0.053862, 0.110776, 0.253385, 0.609602, 1.499297", \
                        "0.022598, 0.031405, 0.053868, 0.110778, 0.253396, 0.609601, 1.499276", \
                        "0.022680, 0.031457, 0.053885, 0.110769, 0.253374, 0.609578, 1.499220", \
                        "0.023887, 0.032475, 0.054458, 0.110931, 0.253380, 0.609613, 1.499266", \
                        "0.026812, 0.034689, 0.055738, 0.111670, 0.253832, 0.609642, 1.499271", \
                        "0.034085, 0.041043, 0.059747, 0.112906, 0.254314, 0.610211, 1.499350", \
                        "0.039992, 0.046895, 0.064303, 0.114740, 0.254570, 0.610620, 1.499550", \
                        "0.047640, 0.055060, 0.071670, 0.118630, 0.255380, 0.610800, 1.499930");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.061003, 0.066022, 0.076573, 0.098981, 0.150413, 0.278092, 0.598106", \
                        "0.066159, 0.071178, 0.081748, 0.104209, 0.155901, 0.283377, 0.601965", \
                        "0.079126, 0.084135, 0.094725, 0.117255, 0.169120, 0.296871, 0.613725", \
                        "0.109084, 0.114202, 0.124957, 0.147678, 0.199672, 0.327373, 0.644082", \
                        "0.159993, 0.166008, 0.178106, 0.202379, 0.255528, 0.383461, 0.702738", \
                        "0.237846, 0.245661, 0.260591, 0.287847, 0.342791, 0.471694, 0.791344", \
                        "0.291259, 0.300219, 0.317279, 0.347239, 0.404019, 0.533059, 0.853229", \
                        "0.359040, 0.369300, 0.388790, 0.422430, 0.482110, 0.611720, 0.931530");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.016039, 0.020422, 0.030825, 0.056365, 0.122182, 0.290815, 0.713476", \
                        "0.016046, 0.020425, 0.030823, 0.056356, 0.122183, 0.290701, 0.713597", \
                        "0.016094, 0.020472, 0.030849, 0.056368, 0.122177, 0.290713, 0.713731", \
                        "0.017013, 0.021221, 0.031340, 0.056586, 0.122242, 0.290711, 0.713608", \
                        "0.021656, 0.025750, 0.035518, 0.059922, 0.123826, 0.290975, 0.713743", \
                        "0.030300, 0.034787, 0.044256, 0.066738, 0.127732, 0.293122, 0.714420", \
                        "0.036050, 0.041070, 0.051070, 0.072810, 0.131070, 0.294130, 0.715220", \
                        "0.042800, 0.048470, 0.059520, 0.081160, 0.136580, 0.295570, 0.716160");
            }
        }
    }
}
