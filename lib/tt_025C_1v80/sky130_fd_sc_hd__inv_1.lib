/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__inv_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__inv_1") {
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
        capacitance : 0.0024263;
        rise_capacitance : 0.0024445;
        fall_capacitance : 0.0024080;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.1605090;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.022618, 0.028285, 0.033763, 0.042414, 0.078075, 0.113276, 0.169986, 0.410378, 0.650502, 1.039167", \
                        "0.027764, 0.033321, 0.038778, 0.047465, 0.083380, 0.118770, 0.175686, 0.415594, 0.655293, 1.043971", \
                        "0.040278, 0.046283, 0.051582, 0.060139, 0.096023, 0.131538, 0.188651, 0.429138, 0.668834, 1.055853", \
                        "0.060127, 0.069847, 0.078024, 0.089282, 0.126275, 0.161683, 0.218825, 0.459774, 0.699982, 1.087948", \
                        "0.073501, 0.085870, 0.096254, 0.110488, 0.154470, 0.189743, 0.246780, 0.487761, 0.728136, 1.116475", \
                        "0.089734, 0.105416, 0.118623, 0.136719, 0.192182, 0.232637, 0.289562, 0.530355, 0.770821, 1.159391", \
                        "0.134364, 0.158507, 0.179258, 0.208108, 0.297393, 0.361874, 0.443274, 0.694344, 0.934524, 1.323144", \
                        "0.149179, 0.175779, 0.198774, 0.230927, 0.331242, 0.403912, 0.495492, 0.761942, 1.001892, 1.390372", \
                        "0.166019, 0.195219, 0.220599, 0.256269, 0.368659, 0.450529, 0.553679, 0.845339, 1.085029, 1.473329", \
                        "0.185269, 0.217239, 0.245139, 0.284549, 0.410029, 0.502139, 0.618389, 0.945149, 1.187699, 1.575709", \
                        "0.207380, 0.242310, 0.272890, 0.316280, 0.455820, 0.559240, 0.690180, 1.057370, 1.314360, 1.702030");
            }
            rise_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.017985, 0.025335, 0.032699, 0.044620, 0.095120, 0.145619, 0.227299, 0.573198, 0.918949, 1.478230", \
                        "0.017954, 0.025325, 0.032694, 0.044621, 0.095122, 0.145615, 0.227288, 0.573170, 0.918867, 1.478270", \
                        "0.022808, 0.028304, 0.034451, 0.045196, 0.095130, 0.145616, 0.227313, 0.573172, 0.918932, 1.478274", \
                        "0.037002, 0.043454, 0.049094, 0.056884, 0.098245, 0.145851, 0.227314, 0.573211, 0.918953, 1.478290", \
                        "0.047454, 0.055331, 0.062043, 0.071512, 0.107665, 0.150693, 0.227691, 0.573209, 0.918986, 1.478283", \
                        "0.060968, 0.070973, 0.079324, 0.090818, 0.127895, 0.165100, 0.234796, 0.573203, 0.918973, 1.478310", \
                        "0.099274, 0.115974, 0.129917, 0.148743, 0.205111, 0.246397, 0.302226, 0.587023, 0.919090, 1.478180", \
                        "0.112035, 0.130775, 0.146578, 0.168035, 0.231895, 0.277719, 0.337790, 0.604400, 0.923500, 1.478180", \
                        "0.126599, 0.147450, 0.165243, 0.189602, 0.262260, 0.313630, 0.379590, 0.632200, 0.936360, 1.478220", \
                        "0.143370, 0.166380, 0.186240, 0.213740, 0.296480, 0.354500, 0.427720, 0.673800, 0.960890, 1.482710", \
                        "0.162860, 0.188070, 0.210050, 0.240830, 0.334880, 0.400800, 0.482850, 0.732640, 1.000780, 1.499150");
            }
            cell_fall ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.015123, 0.018216, 0.021193, 0.025895, 0.045343, 0.064578, 0.095663, 0.227324, 0.359152, 0.572240", \
                        "0.019892, 0.022983, 0.025996, 0.030758, 0.050364, 0.069698, 0.100826, 0.232170, 0.363886, 0.576962", \
                        "0.027730, 0.032529, 0.036601, 0.042234, 0.062042, 0.081452, 0.112678, 0.244294, 0.375644, 0.587948", \
                        "0.037763, 0.045317, 0.051731, 0.060606, 0.088299, 0.108876, 0.140083, 0.271896, 0.403433, 0.615780", \
                        "0.043300, 0.052782, 0.060837, 0.071981, 0.106716, 0.132298, 0.165401, 0.297112, 0.428698, 0.641384", \
                        "0.048688, 0.060572, 0.070679, 0.084672, 0.128274, 0.160310, 0.201324, 0.335520, 0.467078, 0.679832", \
                        "0.055525, 0.074042, 0.089833, 0.111768, 0.180383, 0.230803, 0.295153, 0.479794, 0.614534, 0.826864", \
                        "0.055300, 0.075942, 0.093564, 0.118056, 0.194811, 0.251290, 0.323362, 0.529802, 0.675372, 0.887342", \
                        "0.053692, 0.076676, 0.096318, 0.123648, 0.209449, 0.272679, 0.353409, 0.584359, 0.746759, 0.962079", \
                        "0.050259, 0.075819, 0.097699, 0.128159, 0.223979, 0.294739, 0.385159, 0.643689, 0.824989, 1.054509", \
                        "0.044460, 0.072850, 0.097170, 0.131100, 0.238020, 0.317140, 0.418380, 0.707820, 0.910520, 1.165600");
            }
            fall_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.008890, 0.012601, 0.016305, 0.022293, 0.047644, 0.073009, 0.114001, 0.287589, 0.460995, 0.741803", \
                        "0.009814, 0.012996, 0.016414, 0.022282, 0.047656, 0.073000, 0.113989, 0.287610, 0.461028, 0.741866", \
                        "0.015784, 0.018917, 0.021564, 0.025922, 0.048170, 0.072996, 0.114008, 0.287619, 0.460940, 0.741818", \
                        "0.026621, 0.031267, 0.035234, 0.040809, 0.059377, 0.079257, 0.115731, 0.287601, 0.461139, 0.741870", \
                        "0.034806, 0.040604, 0.045512, 0.052330, 0.074228, 0.091675, 0.123702, 0.287595, 0.461144, 0.741836", \
                        "0.045631, 0.052904, 0.059033, 0.067495, 0.094182, 0.114423, 0.142586, 0.290986, 0.461168, 0.741885", \
                        "0.079540, 0.090887, 0.100475, 0.113677, 0.154713, 0.185050, 0.224408, 0.349395, 0.489171, 0.745960", \
                        "0.091742, 0.104409, 0.115115, 0.129872, 0.175722, 0.209486, 0.253098, 0.384270, 0.513540, 0.757740", \
                        "0.106007, 0.120135, 0.132080, 0.148563, 0.199795, 0.237460, 0.285930, 0.429610, 0.549710, 0.779240", \
                        "0.122710, 0.138460, 0.151790, 0.170200, 0.227450, 0.269510, 0.323480, 0.482050, 0.601170, 0.814280", \
                        "0.142330, 0.159880, 0.174750, 0.195310, 0.259260, 0.306250, 0.366430, 0.542030, 0.670310, 0.867050");
            }
        }
    }
}
