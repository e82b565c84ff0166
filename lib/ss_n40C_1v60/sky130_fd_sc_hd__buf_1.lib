/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__buf_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0017990;
        rise_capacitance : 0.0018926;
        fall_capacitance : 0.0017054;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.0683457;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.077875, 0.090236, 0.120233, 0.193865, 0.377135, 0.835668, 1.982137", \
                        "0.083935, 0.096294, 0.126360, 0.200180, 0.383576, 0.841752, 1.988171", \
                        "0.097977, 0.110303, 0.140414, 0.214503, 0.398382, 0.857182, 2.001533", \
                        "0.129805, 0.142127, 0.172271, 0.246544, 0.430741, 0.889848, 2.032548", \
                        "0.186873, 0.199358, 0.229750, 0.304166, 0.488565, 0.947941, 2.093151", \
                        "0.283985, 0.296725, 0.327134, 0.401716, 0.586664, 1.046174, 2.192994", \
                        "0.447220, 0.461120, 0.492290, 0.566710, 0.751380, 1.211600, 2.358380");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.038688, 0.054619, 0.094726, 0.195246, 0.446386, 1.073624, 2.640111", \
                        "0.038688, 0.054617, 0.094727, 0.195241, 0.446384, 1.073641, 2.640179", \
                        "0.038699, 0.054624, 0.094729, 0.195247, 0.446395, 1.073636, 2.640160", \
                        "0.038796, 0.054671, 0.094738, 0.195244, 0.446398, 1.073620, 2.640163", \
                        "0.040025, 0.055721, 0.095464, 0.195530, 0.446392, 1.073649, 2.640180", \
                        "0.042572, 0.057530, 0.096446, 0.196446, 0.447152, 1.073630, 2.640180", \
                        "0.050550, 0.063890, 0.099910, 0.197400, 0.447940, 1.074770, 2.640290");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.105067, 0.111736, 0.125715, 0.155225, 0.222311, 0.388331, 0.803607", \
                        "0.111704, 0.118381, 0.132389, 0.161953, 0.229338, 0.394230, 0.806923", \
                        "0.128204, 0.134884, 0.148910, 0.178523, 0.246064, 0.411497, 0.821747", \
                        "0.167890, 0.174556, 0.188610, 0.218308, 0.285974, 0.451906, 0.865956", \
                        "0.260725, 0.267419, 0.281556, 0.311399, 0.379218, 0.545322, 0.959091", \
                        "0.451824, 0.459674, 0.475484, 0.507194, 0.576234, 0.742544, 1.157564", \
                        "0.811450, 0.821980, 0.842080, 0.878510, 0.950650, 1.118140, 1.533400");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.022320, 0.027982, 0.041327, 0.073763, 0.157245, 0.372139, 0.911836", \
                        "0.022320, 0.027976, 0.041320, 0.073746, 0.157218, 0.372085, 0.911782", \
                        "0.022331, 0.027985, 0.041318, 0.073749, 0.157226, 0.372106, 0.911870", \
                        "0.022402, 0.028052, 0.041362, 0.073755, 0.157247, 0.372119, 0.911926", \
                        "0.022726, 0.028334, 0.041561, 0.073845, 0.157269, 0.372154, 0.911745", \
                        "0.028884, 0.034270, 0.046870, 0.077910, 0.159070, 0.372320, 0.911980", \
                        "0.042030, 0.047960, 0.060330, 0.088900, 0.165410, 0.375240, 0.912880");
            }
        }
    }
}
