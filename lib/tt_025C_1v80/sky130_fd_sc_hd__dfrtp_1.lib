/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__dfrtp_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024000;
    ff ("IQ", "IQN") {
        clocked_on : "CLK";
        next_state : "D";
        clear : "!RESET_B";
    }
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
    pin ("CLK") {
        direction : "input";
        clock : true;
        capacitance : 0.0017135;
        rise_capacitance : 0.0017736;
        fall_capacitance : 0.0016534;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.144653, 0.169067, 0.437012");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.208740, 0.236206, 0.769653");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0018986;
        rise_capacitance : 0.0019501;
        fall_capacitance : 0.0018471;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.076172, 0.114258, 0.274414", \
                        "0.037109, 0.075195, 0.229492", \
                        "-0.036133, -0.000977, 0.124023");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.118164, 0.167969, 0.642578", \
                        "0.078125, 0.128906, 0.599609", \
                        "-0.073242, -0.021484, 0.438477");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.035156, -0.073242, -0.190430", \
                        "-0.006836, -0.043945, -0.159180", \
                        "0.052734, 0.018555, -0.091797");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.032227, -0.083008, -0.452148", \
                        "0.003906, -0.045898, -0.435547", \
                        "0.145508, 0.094727, -0.319336");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0037766;
        rise_capacitance : 0.0037918;
        fall_capacitance : 0.0037615;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.178711, -0.155273, 0.271484", \
                        "-0.226562, -0.203125, 0.194336", \
                        "-0.440430, -0.417969, -0.108398");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.274170, 0.293945, 0.689453", \
                        "0.314819, 0.335693, 0.730103", \
                        "0.507080, 0.526855, 0.904785");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.285034, 0.346680, 1.044922");
            }
        }
    }
    pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.1568963;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_sense : "non_unate";
            timing_type : "rising_edge";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.271117, 0.279407, 0.297437, 0.337067, 0.432367, 0.676557, 1.314127", \
                        "0.275991, 0.284281, 0.302311, 0.341961, 0.437321, 0.681331, 1.316371", \
                        "0.287293, 0.295593, 0.313623, 0.353283, 0.448703, 0.692933, 1.328233", \
                        "0.313308, 0.321598, 0.339638, 0.379298, 0.474728, 0.718858, 1.352908", \
                        "0.360821, 0.369121, 0.387161, 0.426831, 0.522301, 0.766701, 1.402881", \
                        "0.426604, 0.434904, 0.452954, 0.492634, 0.588094, 0.832554, 1.469044", \
                        "0.506430, 0.514730, 0.532790, 0.572480, 0.667960, 0.912420, 1.548190");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.029970, 0.037290, 0.055550, 0.103760, 0.235370, 0.585590, 1.501340", \
                        "0.029970, 0.037290, 0.055550, 0.103760, 0.235380, 0.585610, 1.501440", \
                        "0.029970, 0.037300, 0.055550, 0.103780, 0.235350, 0.585580, 1.501300", \
                        "0.029970, 0.037300, 0.055560, 0.103770, 0.235380, 0.585620, 1.501350", \
                        "0.029980, 0.037310, 0.055580, 0.103780, 0.235390, 0.585620, 1.501430", \
                        "0.030030, 0.037350, 0.055620, 0.103810, 0.235400, 0.585650, 1.501310", \
                        "0.030210, 0.037510, 0.055700, 0.103850, 0.235410, 0.585580, 1.501480");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.308557, 0.316387, 0.332167, 0.362267, 0.421997, 0.557687, 0.906697", \
                        "0.313441, 0.321271, 0.337061, 0.367181, 0.426971, 0.562471, 0.907511", \
                        "0.324883, 0.332703, 0.348493, 0.378633, 0.438493, 0.574403, 0.921503", \
                        "0.351318, 0.359138, 0.374938, 0.405078, 0.464948, 0.600528, 0.946498", \
                        "0.397811, 0.405631, 0.421431, 0.451571, 0.511481, 0.647641, 0.994571", \
                        "0.461134, 0.468964, 0.484754, 0.514914, 0.574844, 0.710794, 1.056984", \
                        "0.535810, 0.543660, 0.559450, 0.589630, 0.649570, 0.785770, 1.130640");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.030280, 0.034940, 0.045420, 0.069970, 0.131350, 0.297740, 0.749530", \
                        "0.030280, 0.034940, 0.045420, 0.069980, 0.131310, 0.297800, 0.749320", \
                        "0.030280, 0.034950, 0.045430, 0.069960, 0.131330, 0.297770, 0.749510", \
                        "0.030290, 0.034950, 0.045430, 0.069970, 0.131320, 0.297860, 0.749520", \
                        "0.030300, 0.034950, 0.045440, 0.069980, 0.131360, 0.297740, 0.749460", \
                        "0.030320, 0.034980, 0.045460, 0.070010, 0.131400, 0.297800, 0.749330", \
                        "0.030420, 0.035100, 0.045590, 0.070130, 0.131490, 0.297760, 0.749650");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "!CLK";
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.150257, 0.158607, 0.175607, 0.208497, 0.268987, 0.403317, 0.747557", \
                        "0.155771, 0.164121, 0.181131, 0.214051, 0.274891, 0.408181, 0.752231", \
                        "0.169293, 0.177623, 0.194633, 0.227553, 0.288493, 0.422273, 0.765473", \
                        "0.201698, 0.210018, 0.226978, 0.259848, 0.320828, 0.454898, 0.798718", \
                        "0.278131, 0.286361, 0.303181, 0.335941, 0.396951, 0.531261, 0.875301", \
                        "0.432854, 0.442514, 0.461764, 0.497434, 0.559344, 0.693604, 1.037474", \
                        "0.688120, 0.700630, 0.725730, 0.770480, 0.835560, 0.969860, 1.314580");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.032950, 0.038120, 0.049830, 0.075120, 0.131960, 0.295750, 0.748070", \
                        "0.032970, 0.038140, 0.049840, 0.075140, 0.131970, 0.295730, 0.748200", \
                        "0.032960, 0.038140, 0.049860, 0.075150, 0.131980, 0.295700, 0.748130", \
                        "0.032900, 0.038090, 0.049840, 0.075150, 0.132010, 0.295690, 0.748320", \
                        "0.032750, 0.037970, 0.049810, 0.075180, 0.132030, 0.295750, 0.748320", \
                        "0.041900, 0.047170, 0.058680, 0.081540, 0.134110, 0.295940, 0.748380", \
                        "0.059950, 0.066620, 0.080570, 0.100010, 0.141410, 0.297570, 0.748860");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "CLK";
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.149537, 0.157667, 0.173957, 0.204627, 0.264507, 0.405717, 0.752657", \
                        "0.155091, 0.163211, 0.179511, 0.210211, 0.270441, 0.410681, 0.757491", \
                        "0.168623, 0.176743, 0.193033, 0.223743, 0.284083, 0.424863, 0.770363", \
                        "0.200998, 0.209118, 0.225368, 0.256048, 0.316508, 0.457858, 0.803408", \
                        "0.277361, 0.285421, 0.301571, 0.332211, 0.393011, 0.535191, 0.880731", \
                        "0.432014, 0.441464, 0.460004, 0.493644, 0.557574, 0.700044, 1.044784", \
                        "0.687740, 0.699940, 0.724090, 0.766860, 0.841520, 0.984700, 1.329070");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.033030, 0.037520, 0.047630, 0.071570, 0.133420, 0.306140, 0.752160", \
                        "0.033040, 0.037530, 0.047640, 0.071580, 0.133430, 0.306140, 0.751890", \
                        "0.033030, 0.037530, 0.047650, 0.071600, 0.133460, 0.306190, 0.752100", \
                        "0.032990, 0.037510, 0.047660, 0.071660, 0.133740, 0.306130, 0.751730", \
                        "0.032930, 0.037510, 0.047750, 0.071910, 0.134680, 0.305920, 0.750560", \
                        "0.042310, 0.046770, 0.056530, 0.079560, 0.141400, 0.305720, 0.749490", \
                        "0.060210, 0.065800, 0.077710, 0.102280, 0.159030, 0.308480, 0.749520");
            }
        }
    }
}
