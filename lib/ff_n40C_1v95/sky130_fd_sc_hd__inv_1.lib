/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__inv_1.spice, corner ff_n40C_1v95 */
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
        capacitance : 0.0024743;
        rise_capacitance : 0.0024832;
        fall_capacitance : 0.0024654;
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
                values ("0.019327, 0.024466, 0.037384, 0.069943, 0.153487, 0.371661, 0.942051", \
                        "0.024044, 0.028969, 0.041700, 0.074360, 0.158304, 0.376238, 0.946636", \
                        "0.033882, 0.040119, 0.053027, 0.085344, 0.169408, 0.387778, 0.957023", \
                        "0.048434, 0.057689, 0.076653, 0.112269, 0.195772, 0.414305, 0.984368", \
                        "0.071150, 0.084559, 0.112741, 0.165460, 0.258532, 0.476088, 1.046471", \
                        "0.111158, 0.129258, 0.168745, 0.246461, 0.383827, 0.621284, 1.189804", \
                        "0.188790, 0.212560, 0.265280, 0.372980, 0.575150, 0.921440, 1.524700");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.015256, 0.021882, 0.039241, 0.084671, 0.203551, 0.514625, 1.328526", \
                        "0.015850, 0.021893, 0.039240, 0.084676, 0.203558, 0.514613, 1.328582", \
                        "0.022788, 0.027173, 0.041293, 0.084671, 0.203557, 0.514623, 1.328596", \
                        "0.034753, 0.041566, 0.055878, 0.091001, 0.203560, 0.514565, 1.328586", \
                        "0.054127, 0.064562, 0.085684, 0.124811, 0.217640, 0.514637, 1.328486", \
                        "0.087098, 0.101421, 0.133072, 0.192416, 0.294173, 0.541875, 1.328520", \
                        "0.154860, 0.171600, 0.212000, 0.298640, 0.453510, 0.710730, 1.376720");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.011142, 0.013328, 0.018767, 0.032504, 0.067985, 0.160742, 0.404043", \
                        "0.014618, 0.017388, 0.023050, 0.036862, 0.072441, 0.164940, 0.408394", \
                        "0.018372, 0.022621, 0.031264, 0.047140, 0.082733, 0.175522, 0.418394", \
                        "0.021039, 0.027461, 0.040662, 0.064986, 0.106801, 0.199428, 0.441807", \
                        "0.018975, 0.028511, 0.048233, 0.085142, 0.148845, 0.255202, 0.497267", \
                        "0.002322, 0.016480, 0.045773, 0.100758, 0.197161, 0.357910, 0.625904", \
                        "-0.052640, -0.032120, 0.011010, 0.092600, 0.236160, 0.479360, 0.878570");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.006012, 0.008614, 0.015458, 0.033358, 0.080142, 0.202553, 0.522649", \
                        "0.008627, 0.010497, 0.016169, 0.033359, 0.080113, 0.202498, 0.522482", \
                        "0.014061, 0.016868, 0.022745, 0.036348, 0.080159, 0.202527, 0.522800", \
                        "0.023422, 0.027696, 0.036398, 0.052627, 0.087820, 0.202577, 0.522791", \
                        "0.040112, 0.046334, 0.059328, 0.083654, 0.125953, 0.218523, 0.522919", \
                        "0.072666, 0.081425, 0.099891, 0.135537, 0.198989, 0.305607, 0.553122", \
                        "0.140180, 0.151850, 0.177620, 0.228150, 0.320710, 0.480710, 0.745910");
            }
        }
    }
}
