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
                values ("0.019327, 0.024466, 0.029467, 0.037384, 0.069943, 0.101960, 0.153487, 0.371661, 0.589598, 0.942051", \
                        "0.024044, 0.028969, 0.033857, 0.041700, 0.074360, 0.106565, 0.158304, 0.376238, 0.594093, 0.946636", \
                        "0.033882, 0.040119, 0.045427, 0.053027, 0.085344, 0.117544, 0.169408, 0.387778, 0.605467, 0.957023", \
                        "0.048434, 0.057689, 0.065601, 0.076653, 0.112269, 0.144114, 0.195772, 0.414305, 0.632283, 0.984368", \
                        "0.058400, 0.069646, 0.079316, 0.092833, 0.135978, 0.169111, 0.220469, 0.438718, 0.656764, 1.009095", \
                        "0.071150, 0.084559, 0.096255, 0.112741, 0.165460, 0.205321, 0.258532, 0.476088, 0.694036, 1.046471", \
                        "0.111158, 0.129258, 0.145401, 0.168745, 0.246461, 0.306028, 0.383827, 0.621284, 0.838064, 1.189804", \
                        "0.125861, 0.145280, 0.162638, 0.187828, 0.272678, 0.338432, 0.424512, 0.681502, 0.897692, 1.249012", \
                        "0.143274, 0.164079, 0.182729, 0.209839, 0.302049, 0.374419, 0.469609, 0.752989, 0.971509, 1.322129", \
                        "0.163999, 0.186269, 0.206269, 0.235409, 0.335219, 0.414529, 0.519619, 0.832769, 1.062909, 1.412699", \
                        "0.188790, 0.212560, 0.233990, 0.265280, 0.372980, 0.459460, 0.575150, 0.921440, 1.173650, 1.524700");
            }
            rise_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.015256, 0.021882, 0.028512, 0.039241, 0.084671, 0.130084, 0.203551, 0.514625, 0.825568, 1.328526", \
                        "0.015850, 0.021893, 0.028504, 0.039240, 0.084676, 0.130085, 0.203558, 0.514613, 0.825491, 1.328582", \
                        "0.022788, 0.027173, 0.032252, 0.041293, 0.084671, 0.130094, 0.203557, 0.514623, 0.825510, 1.328596", \
                        "0.034753, 0.041566, 0.047458, 0.055878, 0.091001, 0.131989, 0.203560, 0.514565, 0.825588, 1.328586", \
                        "0.043365, 0.051772, 0.058908, 0.068867, 0.102852, 0.139757, 0.206220, 0.514600, 0.825484, 1.328594", \
                        "0.054127, 0.064562, 0.073437, 0.085684, 0.124811, 0.157589, 0.217640, 0.514637, 0.825497, 1.328486", \
                        "0.087098, 0.101421, 0.114412, 0.133072, 0.192416, 0.236232, 0.294173, 0.541875, 0.830290, 1.328520", \
                        "0.099500, 0.114574, 0.128455, 0.148747, 0.214769, 0.263570, 0.326923, 0.564780, 0.841510, 1.328600", \
                        "0.114469, 0.130194, 0.144876, 0.166679, 0.239670, 0.294210, 0.364200, 0.598670, 0.862140, 1.333300", \
                        "0.132660, 0.148950, 0.164340, 0.187500, 0.267450, 0.328370, 0.406340, 0.646250, 0.895110, 1.348000", \
                        "0.154860, 0.171600, 0.187630, 0.212000, 0.298640, 0.366420, 0.453510, 0.710730, 0.944330, 1.376720");
            }
            cell_fall ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.011142, 0.013328, 0.015437, 0.018767, 0.032504, 0.046050, 0.067985, 0.160742, 0.253774, 0.404043", \
                        "0.014618, 0.017388, 0.019721, 0.023050, 0.036862, 0.050495, 0.072441, 0.164940, 0.258106, 0.408394", \
                        "0.018372, 0.022621, 0.026239, 0.031264, 0.047140, 0.060756, 0.082733, 0.175522, 0.268161, 0.418394", \
                        "0.021039, 0.027461, 0.032970, 0.040662, 0.064986, 0.083165, 0.106801, 0.199428, 0.292108, 0.441807", \
                        "0.021001, 0.028827, 0.035561, 0.045000, 0.075036, 0.097501, 0.126613, 0.221447, 0.314049, 0.463854", \
                        "0.018975, 0.028511, 0.036714, 0.048233, 0.085142, 0.112891, 0.148845, 0.255202, 0.347523, 0.497267", \
                        "0.002322, 0.016480, 0.028668, 0.045773, 0.100758, 0.142552, 0.197161, 0.357910, 0.473294, 0.625904", \
                        "-0.006418, 0.009172, 0.022616, 0.041497, 0.102191, 0.148350, 0.208810, 0.387332, 0.515392, 0.679192", \
                        "-0.017998, -0.000865, 0.013945, 0.034773, 0.101770, 0.152728, 0.219559, 0.417619, 0.559899, 0.741399", \
                        "-0.033111, -0.014331, 0.001949, 0.024909, 0.098849, 0.155099, 0.228919, 0.448499, 0.606539, 0.807989", \
                        "-0.052640, -0.032120, -0.014240, 0.011010, 0.092600, 0.154670, 0.236160, 0.479360, 0.654810, 0.878570");
            }
            fall_transition ("delay_11x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.006012, 0.008614, 0.011238, 0.015458, 0.033358, 0.051233, 0.080142, 0.202553, 0.324930, 0.522649", \
                        "0.008627, 0.010497, 0.012546, 0.016169, 0.033359, 0.051238, 0.080113, 0.202498, 0.324859, 0.522482", \
                        "0.014061, 0.016868, 0.019298, 0.022745, 0.036348, 0.052235, 0.080159, 0.202527, 0.324915, 0.522800", \
                        "0.023422, 0.027696, 0.031333, 0.036398, 0.052627, 0.065292, 0.087820, 0.202577, 0.324826, 0.522791", \
                        "0.030463, 0.035665, 0.040133, 0.046370, 0.066188, 0.081194, 0.101604, 0.205633, 0.324978, 0.522602", \
                        "0.040112, 0.046334, 0.051723, 0.059328, 0.083654, 0.101974, 0.125953, 0.218523, 0.328872, 0.522919", \
                        "0.072666, 0.081425, 0.089054, 0.099891, 0.135537, 0.163047, 0.198989, 0.305607, 0.391472, 0.553122", \
                        "0.085108, 0.094606, 0.102918, 0.114724, 0.153665, 0.183917, 0.223718, 0.341650, 0.428306, 0.579110", \
                        "0.100077, 0.110325, 0.119370, 0.132238, 0.174724, 0.207899, 0.251837, 0.382370, 0.477220, 0.617540", \
                        "0.118183, 0.129174, 0.138955, 0.152984, 0.199310, 0.235560, 0.283900, 0.428520, 0.533150, 0.671820", \
                        "0.140180, 0.151850, 0.162400, 0.177620, 0.228150, 0.267690, 0.320710, 0.480710, 0.596460, 0.745910");
            }
        }
    }
}
