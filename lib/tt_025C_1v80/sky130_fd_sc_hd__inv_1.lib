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
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.022618, 0.028285, 0.042414, 0.078075, 0.169986, 0.410378, 1.039167", \
                        "0.027764, 0.033321, 0.047465, 0.083380, 0.175686, 0.415594, 1.043971", \
                        "0.040278, 0.046283, 0.060139, 0.096023, 0.188651, 0.429138, 1.055853", \
                        "0.060127, 0.069847, 0.089282, 0.126275, 0.218825, 0.459774, 1.087948", \
                        "0.089734, 0.105416, 0.136719, 0.192182, 0.289562, 0.530355, 1.159391", \
                        "0.134364, 0.158507, 0.208108, 0.297393, 0.443274, 0.694344, 1.323144", \
                        "0.207380, 0.242310, 0.316280, 0.455820, 0.690180, 1.057370, 1.702030");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.017985, 0.025335, 0.044620, 0.095120, 0.227299, 0.573198, 1.478230", \
                        "0.017954, 0.025325, 0.044621, 0.095122, 0.227288, 0.573170, 1.478270", \
                        "0.022808, 0.028304, 0.045196, 0.095130, 0.227313, 0.573172, 1.478274", \
                        "0.037002, 0.043454, 0.056884, 0.098245, 0.227314, 0.573211, 1.478290", \
                        "0.060968, 0.070973, 0.090818, 0.127895, 0.234796, 0.573203, 1.478310", \
                        "0.099274, 0.115974, 0.148743, 0.205111, 0.302226, 0.587023, 1.478180", \
                        "0.162860, 0.188070, 0.240830, 0.334880, 0.482850, 0.732640, 1.499150");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.015123, 0.018216, 0.025895, 0.045343, 0.095663, 0.227324, 0.572240", \
                        "0.019892, 0.022983, 0.030758, 0.050364, 0.100826, 0.232170, 0.576962", \
                        "0.027730, 0.032529, 0.042234, 0.062042, 0.112678, 0.244294, 0.587948", \
                        "0.037763, 0.045317, 0.060606, 0.088299, 0.140083, 0.271896, 0.615780", \
                        "0.048688, 0.060572, 0.084672, 0.128274, 0.201324, 0.335520, 0.679832", \
                        "0.055525, 0.074042, 0.111768, 0.180383, 0.295153, 0.479794, 0.826864", \
                        "0.044460, 0.072850, 0.131100, 0.238020, 0.418380, 0.707820, 1.165600");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.008890, 0.012601, 0.022293, 0.047644, 0.114001, 0.287589, 0.741803", \
                        "0.009814, 0.012996, 0.022282, 0.047656, 0.113989, 0.287610, 0.741866", \
                        "0.015784, 0.018917, 0.025922, 0.048170, 0.114008, 0.287619, 0.741818", \
                        "0.026621, 0.031267, 0.040809, 0.059377, 0.115731, 0.287601, 0.741870", \
                        "0.045631, 0.052904, 0.067495, 0.094182, 0.142586, 0.290986, 0.741885", \
                        "0.079540, 0.090887, 0.113677, 0.154713, 0.224408, 0.349395, 0.745960", \
                        "0.142330, 0.159880, 0.195310, 0.259260, 0.366430, 0.542030, 0.867050");
            }
        }
    }
}
