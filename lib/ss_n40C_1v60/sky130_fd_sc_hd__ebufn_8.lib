/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__ebufn_8.spice, corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__ebufn_8") {
    area : 26.275200;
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
        capacitance : 0.0039073;
        rise_capacitance : 0.0040567;
        fall_capacitance : 0.0037580;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("TE_B") {
        direction : "input";
        capacitance : 0.0094164;
        rise_capacitance : 0.0096359;
        fall_capacitance : 0.0091970;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Z") {
        direction : "output";
        function : "(A)";
        three_state : "(TE_B)";
        capacitance : 0.0136173;
        max_capacitance : 0.2306247;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.134862, 0.140905, 0.158996, 0.212999, 0.370601, 0.833784, 2.234297", \
                        "0.140893, 0.146905, 0.165009, 0.219036, 0.376862, 0.839569, 2.239301", \
                        "0.154962, 0.160976, 0.179019, 0.232827, 0.390689, 0.853946, 2.251933", \
                        "0.187688, 0.193590, 0.211257, 0.264159, 0.421676, 0.886398, 2.286438", \
                        "0.258235, 0.264033, 0.281386, 0.333493, 0.490257, 0.956181, 2.358621", \
                        "0.381676, 0.387509, 0.404828, 0.456334, 0.611704, 1.077304, 2.481774", \
                        "0.588640, 0.594590, 0.611990, 0.662840, 0.816280, 1.280640, 2.685870");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.061542, 0.068520, 0.090136, 0.156679, 0.355151, 0.947722, 2.750325", \
                        "0.061532, 0.068506, 0.090122, 0.156670, 0.355153, 0.947718, 2.750331", \
                        "0.061542, 0.068515, 0.090125, 0.156648, 0.355138, 0.947713, 2.750330", \
                        "0.061666, 0.068627, 0.090187, 0.156600, 0.355118, 0.947707, 2.750330", \
                        "0.062560, 0.069427, 0.090742, 0.156813, 0.355161, 0.947712, 2.750330", \
                        "0.066656, 0.073248, 0.093853, 0.158605, 0.355660, 0.947710, 2.750300", \
                        "0.075680, 0.081580, 0.100520, 0.162270, 0.357330, 0.948660, 2.750290");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.202190, 0.204999, 0.212768, 0.231981, 0.276181, 0.386762, 0.712217", \
                        "0.209223, 0.212057, 0.219839, 0.239106, 0.283464, 0.393690, 0.716880", \
                        "0.226209, 0.229032, 0.236795, 0.256074, 0.300531, 0.411262, 0.731707", \
                        "0.266464, 0.269265, 0.277017, 0.296261, 0.340746, 0.451757, 0.775232", \
                        "0.360691, 0.363494, 0.371210, 0.390405, 0.434956, 0.546256, 0.871141", \
                        "0.579364, 0.582154, 0.589854, 0.609044, 0.653814, 0.765634, 1.091174", \
                        "1.035770, 1.039240, 1.048680, 1.071380, 1.120510, 1.235230, 1.561170");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.042994, 0.044491, 0.049070, 0.063176, 0.106768, 0.244049, 0.682523", \
                        "0.042993, 0.044491, 0.049069, 0.063170, 0.106777, 0.244018, 0.682661", \
                        "0.042992, 0.044491, 0.049072, 0.063175, 0.106766, 0.243944, 0.682717", \
                        "0.042999, 0.044501, 0.049090, 0.063199, 0.106783, 0.244014, 0.682429", \
                        "0.043043, 0.044555, 0.049178, 0.063319, 0.106885, 0.244106, 0.682553", \
                        "0.043620, 0.045140, 0.049790, 0.063920, 0.107280, 0.244300, 0.682650", \
                        "0.063250, 0.064640, 0.068800, 0.081230, 0.119900, 0.249960, 0.683560");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "negative_unate";
            timing_type : "three_state_enable";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.111737, 0.117891, 0.136293, 0.187290, 0.339585, 0.798382, 2.196617", \
                        "0.118721, 0.124907, 0.143359, 0.194437, 0.346753, 0.804661, 2.202941", \
                        "0.136419, 0.142654, 0.161172, 0.212328, 0.364748, 0.823083, 2.217793", \
                        "0.177824, 0.184081, 0.202597, 0.253752, 0.406228, 0.864925, 2.261848", \
                        "0.268589, 0.274886, 0.293523, 0.344731, 0.497200, 0.956061, 2.354071", \
                        "0.455724, 0.463354, 0.485414, 0.543824, 0.698084, 1.157404, 2.555854", \
                        "0.834220, 0.845470, 0.877170, 0.958330, 1.148190, 1.616870, 3.016410");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.074500, 0.080853, 0.101190, 0.164918, 0.358058, 0.948166, 2.750335", \
                        "0.074757, 0.081103, 0.101441, 0.165097, 0.358115, 0.948146, 2.750329", \
                        "0.075075, 0.081429, 0.101784, 0.165333, 0.358197, 0.948150, 2.750344", \
                        "0.075098, 0.081466, 0.101858, 0.165357, 0.358212, 0.948170, 2.750350", \
                        "0.076596, 0.082684, 0.102432, 0.165283, 0.358072, 0.948152, 2.750350", \
                        "0.092844, 0.099898, 0.119163, 0.177130, 0.360010, 0.948100, 2.750280", \
                        "0.136010, 0.145030, 0.168890, 0.234530, 0.405290, 0.953580, 2.750330");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.207419, 0.210403, 0.218708, 0.239319, 0.287934, 0.407738, 0.740800", \
                        "0.213975, 0.216992, 0.225298, 0.245944, 0.294672, 0.413606, 0.746730", \
                        "0.230570, 0.233620, 0.241885, 0.262559, 0.311366, 0.431036, 0.760267", \
                        "0.270797, 0.273799, 0.282006, 0.302668, 0.351509, 0.471485, 0.802634", \
                        "0.364945, 0.367919, 0.376117, 0.396753, 0.445605, 0.565736, 0.898431", \
                        "0.582244, 0.585214, 0.593444, 0.614114, 0.663034, 0.783344, 1.116424", \
                        "1.026120, 1.029820, 1.039780, 1.063620, 1.116450, 1.240230, 1.574590");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.4217177");
                values ("0.037323, 0.039578, 0.046115, 0.064322, 0.113739, 0.255011, 0.688714", \
                        "0.037325, 0.039580, 0.046124, 0.064328, 0.113738, 0.255065, 0.688596", \
                        "0.037331, 0.039581, 0.046146, 0.064350, 0.113750, 0.255024, 0.688829", \
                        "0.037320, 0.039580, 0.046172, 0.064380, 0.113819, 0.254988, 0.688727", \
                        "0.037343, 0.039611, 0.046200, 0.064411, 0.113833, 0.255062, 0.688926", \
                        "0.037610, 0.039820, 0.046360, 0.064470, 0.113940, 0.255270, 0.688820", \
                        "0.048570, 0.050640, 0.056650, 0.073440, 0.120400, 0.258870, 0.689710");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "positive_unate";
            timing_type : "three_state_disable";
            cell_rise ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.2470261, 0.4217177");
                values ("0.083123, 0.085110, 0.090785, 0.105562, 0.142318, 0.245441, 0.359096, 0.560200", \
                        "0.088282, 0.090259, 0.095919, 0.110736, 0.147804, 0.250545, 0.364516, 0.565670", \
                        "0.101511, 0.103463, 0.109058, 0.123775, 0.161024, 0.264654, 0.377712, 0.575407", \
                        "0.132717, 0.134589, 0.140016, 0.154428, 0.191451, 0.295450, 0.408977, 0.606086", \
                        "0.189023, 0.190589, 0.195420, 0.210295, 0.249087, 0.353008, 0.467045, 0.665900", \
                        "0.289711, 0.291018, 0.294935, 0.306741, 0.344461, 0.449174, 0.561804, 0.759404", \
                        "0.455650, 0.456970, 0.460840, 0.471830, 0.503810, 0.607790, 0.718740, 0.913740");
            }
            rise_transition ("scalar") {
                values ("0");
            }
            cell_fall ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0141173, 0.0151458, 0.0182900, 0.0279019, 0.0572858, 0.1471131, 0.2470261, 0.4217177");
                values ("0.056270, 0.058331, 0.064140, 0.080385, 0.126608, 0.257657, 0.398441, 0.641572", \
                        "0.051894, 0.053993, 0.059957, 0.075608, 0.120544, 0.251536, 0.392404, 0.635553", \
                        "0.037028, 0.039531, 0.046629, 0.063432, 0.106169, 0.236053, 0.377456, 0.620671", \
                        "-0.008546, -0.006070, 0.001059, 0.020286, 0.070282, 0.199556, 0.340650, 0.585218", \
                        "-0.099703, -0.097022, -0.089407, -0.069361, -0.018845, 0.115822, 0.256439, 0.500927", \
                        "-0.317629, -0.314046, -0.303891, -0.277725, -0.217621, -0.078124, 0.064489, 0.308529", \
                        "-0.843856, -0.838935, -0.824765, -0.787432, -0.702157, -0.527519, -0.375014, -0.128590");
            }
            fall_transition ("scalar") {
                values ("0");
            }
        }
    }
}
