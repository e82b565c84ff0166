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
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.0991179;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.037123, 0.046561, 0.055751, 0.070362, 0.131144, 0.191386, 0.288626, 0.700803, 1.112507, 1.779147", \
                        "0.043607, 0.053032, 0.062271, 0.076996, 0.138140, 0.198629, 0.296101, 0.707148, 1.117541, 1.784191", \
                        "0.060117, 0.069387, 0.078547, 0.093236, 0.154579, 0.215291, 0.313041, 0.725257, 1.136323, 1.799913", \
                        "0.099392, 0.108756, 0.117775, 0.132304, 0.193438, 0.254217, 0.352160, 0.765108, 1.176998, 1.842498", \
                        "0.131691, 0.143894, 0.154137, 0.168627, 0.229542, 0.290248, 0.388198, 0.801407, 1.213575, 1.879605", \
                        "0.175701, 0.191629, 0.204915, 0.223033, 0.284745, 0.345324, 0.443193, 0.856531, 1.268921, 1.935341", \
                        "0.318057, 0.345803, 0.368698, 0.399583, 0.491794, 0.557334, 0.654844, 1.067844, 1.480424, 2.147354", \
                        "0.430859, 0.467839, 0.498189, 0.538939, 0.659419, 0.743839, 0.849309, 1.261819, 1.674289, 2.341289", \
                        "0.585760, 0.635360, 0.675850, 0.729940, 0.888420, 0.998370, 1.133840, 1.556840, 1.969050, 2.635940");
            }
            rise_transition ("delay_9x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.029544, 0.041566, 0.053600, 0.073076, 0.155594, 0.238090, 0.371542, 0.936635, 1.501511, 2.415287", \
                        "0.029544, 0.041567, 0.053600, 0.073078, 0.155588, 0.238091, 0.371541, 0.936635, 1.501534, 2.415242", \
                        "0.029524, 0.041565, 0.053600, 0.073079, 0.155594, 0.238083, 0.371545, 0.936627, 1.501505, 2.415283", \
                        "0.035299, 0.044833, 0.055288, 0.073390, 0.155596, 0.238090, 0.371545, 0.936619, 1.501527, 2.415255", \
                        "0.045419, 0.053167, 0.061918, 0.077755, 0.155591, 0.238094, 0.371530, 0.936598, 1.501531, 2.415325", \
                        "0.059521, 0.068973, 0.076918, 0.089741, 0.158679, 0.238095, 0.371530, 0.936632, 1.501514, 2.415320", \
                        "0.106075, 0.120495, 0.132619, 0.149333, 0.203624, 0.264265, 0.379530, 0.936640, 1.501550, 2.415320", \
                        "0.143760, 0.161760, 0.176830, 0.197520, 0.261930, 0.312750, 0.410860, 0.936660, 1.501540, 2.415270", \
                        "0.196730, 0.219220, 0.238030, 0.263780, 0.343180, 0.401990, 0.483860, 0.950510, 1.501560, 2.415300");
            }
            cell_fall ("delay_9x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.018833, 0.022639, 0.026340, 0.032240, 0.056882, 0.081371, 0.120857, 0.288916, 0.456703, 0.728427", \
                        "0.024773, 0.028653, 0.032410, 0.038370, 0.063138, 0.087704, 0.127331, 0.294776, 0.461811, 0.733521", \
                        "0.038091, 0.042752, 0.046649, 0.052646, 0.077538, 0.102176, 0.141903, 0.309622, 0.476633, 0.746083", \
                        "0.060705, 0.068251, 0.074619, 0.083392, 0.110962, 0.135616, 0.175387, 0.343367, 0.511028, 0.781939", \
                        "0.077212, 0.086868, 0.094994, 0.106164, 0.140695, 0.166391, 0.206115, 0.374123, 0.541900, 0.813026", \
                        "0.098534, 0.110983, 0.121413, 0.135695, 0.179555, 0.211493, 0.252948, 0.420832, 0.588649, 0.859971", \
                        "0.160658, 0.182049, 0.199709, 0.223585, 0.295495, 0.346972, 0.411935, 0.600014, 0.767514, 1.038794", \
                        "0.204049, 0.232639, 0.256019, 0.287379, 0.380539, 0.446459, 0.529089, 0.761609, 0.931739, 1.202619", \
                        "0.256830, 0.295560, 0.326940, 0.368630, 0.490570, 0.575660, 0.681410, 0.975810, 1.179320, 1.452040");
            }
            fall_transition ("delay_9x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013084, 0.0021165, 0.0034236, 0.0089585, 0.0144915, 0.0234417, 0.0613401, 0.0992252, 0.1605090");
                values ("0.011529, 0.016197, 0.020864, 0.028406, 0.060354, 0.092267, 0.143914, 0.362521, 0.581070, 0.934702", \
                        "0.011498, 0.016186, 0.020859, 0.028409, 0.060351, 0.092278, 0.143917, 0.362566, 0.581132, 0.934664", \
                        "0.015464, 0.018818, 0.022603, 0.029227, 0.060343, 0.092257, 0.143912, 0.362570, 0.581038, 0.934543", \
                        "0.026088, 0.030662, 0.034607, 0.040181, 0.064521, 0.093329, 0.143924, 0.362558, 0.581107, 0.934701", \
                        "0.034423, 0.040025, 0.044828, 0.051559, 0.074178, 0.099371, 0.145667, 0.362496, 0.581128, 0.934663", \
                        "0.045922, 0.052810, 0.058690, 0.066892, 0.093127, 0.114471, 0.154974, 0.362577, 0.580995, 0.934677", \
                        "0.084905, 0.095226, 0.104004, 0.116215, 0.154982, 0.184269, 0.222663, 0.385524, 0.584580, 0.934620", \
                        "0.117860, 0.130440, 0.141100, 0.155920, 0.203060, 0.238640, 0.285180, 0.436070, 0.612430, 0.938530", \
                        "0.165840, 0.181180, 0.194100, 0.212030, 0.269100, 0.312280, 0.368860, 0.538380, 0.686170, 0.976460");
            }
        }
    }
}
