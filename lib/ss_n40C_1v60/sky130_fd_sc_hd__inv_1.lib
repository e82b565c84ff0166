/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__inv_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0021556;
        rise_capacitance : 0.0022645;
        fall_capacitance : 0.0020467;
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
                values ("0.037123, 0.046561, 0.070362, 0.131144, 0.288626, 0.700803, 1.779147", \
                        "0.043607, 0.053032, 0.076996, 0.138140, 0.296101, 0.707148, 1.784191", \
                        "0.060117, 0.069387, 0.093236, 0.154579, 0.313041, 0.725257, 1.799913", \
                        "0.099392, 0.108756, 0.132304, 0.193438, 0.352160, 0.765108, 1.842498", \
                        "0.175701, 0.191629, 0.223033, 0.284745, 0.443193, 0.856531, 1.935341", \
                        "0.318057, 0.345803, 0.399583, 0.491794, 0.654844, 1.067844, 2.147354", \
                        "0.585760, 0.635360, 0.729940, 0.888420, 1.133840, 1.556840, 2.635940");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.029544, 0.041566, 0.073076, 0.155594, 0.371542, 0.936635, 2.415287", \
                        "0.029544, 0.041567, 0.073078, 0.155588, 0.371541, 0.936635, 2.415242", \
                        "0.029524, 0.041565, 0.073079, 0.155594, 0.371545, 0.936627, 2.415283", \
                        "0.035299, 0.044833, 0.073390, 0.155596, 0.371545, 0.936619, 2.415255", \
                        "0.059521, 0.068973, 0.089741, 0.158679, 0.371530, 0.936632, 2.415320", \
                        "0.106075, 0.120495, 0.149333, 0.203624, 0.379530, 0.936640, 2.415320", \
                        "0.196730, 0.219220, 0.263780, 0.343180, 0.483860, 0.950510, 2.415300");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.018833, 0.022639, 0.032240, 0.056882, 0.120857, 0.288916, 0.728427", \
                        "0.024773, 0.028653, 0.038370, 0.063138, 0.127331, 0.294776, 0.733521", \
                        "0.038091, 0.042752, 0.052646, 0.077538, 0.141903, 0.309622, 0.746083", \
                        "0.060705, 0.068251, 0.083392, 0.110962, 0.175387, 0.343367, 0.781939", \
                        "0.098534, 0.110983, 0.135695, 0.179555, 0.252948, 0.420832, 0.859971", \
                        "0.160658, 0.182049, 0.223585, 0.295495, 0.411935, 0.600014, 1.038794", \
                        "0.256830, 0.295560, 0.368630, 0.490570, 0.681410, 0.975810, 1.452040");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0034236, 0.0089585, 0.0234417, 0.0613401, 0.1605090");
                values ("0.011529, 0.016197, 0.028406, 0.060354, 0.143914, 0.362521, 0.934702", \
                        "0.011498, 0.016186, 0.028409, 0.060351, 0.143917, 0.362566, 0.934664", \
                        "0.015464, 0.018818, 0.029227, 0.060343, 0.143912, 0.362570, 0.934543", \
                        "0.026088, 0.030662, 0.040181, 0.064521, 0.143924, 0.362558, 0.934701", \
                        "0.045922, 0.052810, 0.066892, 0.093127, 0.154974, 0.362577, 0.934677", \
                        "0.084905, 0.095226, 0.116215, 0.154982, 0.222663, 0.385524, 0.934620", \
                        "0.165840, 0.181180, 0.212030, 0.269100, 0.368860, 0.538380, 0.976460");
            }
        }
    }
}
