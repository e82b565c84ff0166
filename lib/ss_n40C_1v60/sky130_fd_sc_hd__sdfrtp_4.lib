/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__sdfrtp_4.spice, corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__sdfrtp_4") {
    area : 35.033600;
    ff ("IQ", "IQN") {
        clocked_on : "CLK";
        next_state : "(D&!SCE) | (SCD&SCE)";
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
        capacitance : 0.0020780;
        rise_capacitance : 0.0021598;
        fall_capacitance : 0.0019962;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.313110, 0.302124, 0.868530");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.547485, 0.555420, 1.577759");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0014433;
        rise_capacitance : 0.0014778;
        fall_capacitance : 0.0014088;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            when : "!SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.256836, 0.308594, 0.813477", \
                        "0.199219, 0.250977, 0.757812", \
                        "-0.025391, 0.026367, 0.507813");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.738281, 0.791992, 1.562500", \
                        "0.682617, 0.737305, 1.506836", \
                        "0.294922, 0.349609, 1.119141");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "!SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.140625, -0.191406, -0.662109", \
                        "-0.101562, -0.153320, -0.625000", \
                        "0.075195, 0.023438, -0.441406");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.211914, -0.266602, -0.995117", \
                        "-0.182617, -0.237305, -0.970703", \
                        "-0.028320, -0.083008, -0.846680");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0035337;
        rise_capacitance : 0.0035594;
        fall_capacitance : 0.0035081;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.280273, -0.259766, 0.369141", \
                        "-0.339844, -0.318359, 0.296875", \
                        "-0.775391, -0.752930, -0.211914");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.469727, 0.494995, 1.168457", \
                        "0.522461, 0.547729, 1.220093", \
                        "0.912476, 0.938843, 1.607910");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.605469, 0.700073, 2.292480");
            }
        }
    }
    pin ("SCD") {
        direction : "input";
        capacitance : 0.0017227;
        rise_capacitance : 0.0017315;
        fall_capacitance : 0.0017139;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            when : "SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.386719, 0.433594, 0.892578", \
                        "0.329102, 0.375977, 0.834961", \
                        "0.092773, 0.139648, 0.591797");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.912109, 0.973633, 1.694336", \
                        "0.856445, 0.917969, 1.638672", \
                        "0.466797, 0.528320, 1.250000");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.234375, -0.281250, -0.721680", \
                        "-0.196289, -0.243164, -0.684570", \
                        "-0.033203, -0.080078, -0.525391");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.281250, -0.342773, -1.042969", \
                        "-0.254883, -0.315430, -1.018555", \
                        "-0.160156, -0.220703, -0.937500");
            }
        }
    }
    pin ("SCE") {
        direction : "input";
        capacitance : 0.0033828;
        rise_capacitance : 0.0035028;
        fall_capacitance : 0.0032628;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.874023, 0.927734, 1.320312", \
                        "0.818359, 0.872070, 1.265625", \
                        "0.428711, 0.484375, 0.877930");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.814453, 0.865234, 1.584961", \
                        "0.759766, 0.810547, 1.529297", \
                        "0.372070, 0.422852, 1.142578");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.214844, -0.265625, -0.749023", \
                        "-0.177734, -0.227539, -0.713867", \
                        "-0.012695, -0.063477, -0.549805");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.284180, -0.333984, -1.027344", \
                        "-0.254883, -0.305664, -1.000977", \
                        "-0.089844, -0.152344, -0.866211");
            }
        }
    }
    pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.3207540;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_sense : "non_unate";
            timing_type : "rising_edge";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.573697, 0.581767, 0.603247, 0.655717, 0.790817, 1.193787, 2.481647", \
                        "0.579801, 0.587871, 0.609341, 0.661821, 0.796991, 1.199931, 2.486101", \
                        "0.593623, 0.601693, 0.623153, 0.675633, 0.810843, 1.214223, 2.500003", \
                        "0.625458, 0.633518, 0.654978, 0.707458, 0.842698, 1.246368, 2.532948", \
                        "0.695141, 0.703191, 0.724661, 0.777151, 0.912401, 1.316111, 2.603621", \
                        "0.817314, 0.825374, 0.846844, 0.899354, 1.034604, 1.438284, 2.725024", \
                        "1.023650, 1.031710, 1.053200, 1.105720, 1.240970, 1.644690, 2.931780");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.054670, 0.060430, 0.077520, 0.127710, 0.288350, 0.827300, 2.584210", \
                        "0.054670, 0.060430, 0.077520, 0.127710, 0.288350, 0.827300, 2.584240", \
                        "0.054680, 0.060430, 0.077530, 0.127710, 0.288350, 0.827310, 2.584220", \
                        "0.054690, 0.060440, 0.077530, 0.127730, 0.288360, 0.827300, 2.584230", \
                        "0.054690, 0.060440, 0.077540, 0.127720, 0.288360, 0.827310, 2.584180", \
                        "0.054710, 0.060460, 0.077570, 0.127750, 0.288370, 0.827300, 2.584240", \
                        "0.054770, 0.060500, 0.077630, 0.127810, 0.288400, 0.827320, 2.584230");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.695047, 0.703237, 0.724187, 0.767727, 0.851907, 1.028257, 1.491257", \
                        "0.701201, 0.709401, 0.730351, 0.773901, 0.858151, 1.034301, 1.494231", \
                        "0.715463, 0.723663, 0.744613, 0.788163, 0.872453, 1.049113, 1.510063", \
                        "0.748668, 0.756868, 0.777798, 0.821368, 0.905688, 1.082678, 1.541208", \
                        "0.818811, 0.827011, 0.847941, 0.891511, 0.975861, 1.152931, 1.615511", \
                        "0.939604, 0.947804, 0.968754, 1.012354, 1.096684, 1.273814, 1.734714", \
                        "1.143100, 1.151300, 1.172250, 1.215840, 1.300180, 1.477320, 1.939820");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.081960, 0.085410, 0.094240, 0.115760, 0.171950, 0.337120, 0.892690", \
                        "0.081960, 0.085410, 0.094240, 0.115760, 0.171960, 0.337140, 0.892740", \
                        "0.081970, 0.085410, 0.094240, 0.115760, 0.171960, 0.337070, 0.892690", \
                        "0.081960, 0.085420, 0.094240, 0.115760, 0.171950, 0.337060, 0.892660", \
                        "0.081970, 0.085420, 0.094240, 0.115810, 0.171980, 0.337190, 0.892670", \
                        "0.082010, 0.085460, 0.094300, 0.115810, 0.171980, 0.337170, 0.892580", \
                        "0.082020, 0.085480, 0.094320, 0.115850, 0.172030, 0.337240, 0.892570");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "!CLK";
            cell_fall ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.493857, 0.502517, 0.524227, 0.570717, 0.609187, 0.663647, 0.829687, 1.277367", \
                        "0.501101, 0.509761, 0.531491, 0.578001, 0.616511, 0.671081, 0.837501, 1.283681", \
                        "0.518673, 0.527343, 0.549063, 0.595593, 0.634123, 0.688753, 0.855453, 1.298423", \
                        "0.559898, 0.568558, 0.590248, 0.636778, 0.675308, 0.729958, 0.896948, 1.341898", \
                        "0.655801, 0.664451, 0.686131, 0.732651, 0.771151, 0.825791, 0.992941, 1.438981", \
                        "0.878584, 0.887234, 0.908904, 0.955384, 0.993834, 1.048414, 1.215654, 1.662214", \
                        "1.394710, 1.403300, 1.424850, 1.471140, 1.509510, 1.564010, 1.731300, 2.178610");
            }
            fall_transition ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.090380, 0.093530, 0.102600, 0.127150, 0.151900, 0.182200, 0.317690, 0.876110", \
                        "0.090390, 0.093550, 0.102620, 0.127160, 0.151910, 0.182200, 0.317730, 0.876280", \
                        "0.090420, 0.093570, 0.102640, 0.127190, 0.151930, 0.182210, 0.317720, 0.876000", \
                        "0.090430, 0.093600, 0.102660, 0.127200, 0.151950, 0.182220, 0.317710, 0.876290", \
                        "0.090440, 0.093610, 0.102670, 0.127220, 0.151970, 0.182220, 0.317750, 0.876070", \
                        "0.090370, 0.093520, 0.102600, 0.127190, 0.151990, 0.182290, 0.317750, 0.876100", \
                        "0.090010, 0.093200, 0.102380, 0.127140, 0.151970, 0.182270, 0.317710, 0.876340");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "CLK";
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.489597, 0.498687, 0.521917, 0.570057, 0.608567, 0.662607, 0.835677, 1.284537", \
                        "0.496931, 0.506021, 0.529281, 0.577481, 0.616021, 0.670221, 0.843341, 1.290811", \
                        "0.514613, 0.523713, 0.546963, 0.595223, 0.633803, 0.688123, 0.861163, 1.305323", \
                        "0.555968, 0.565048, 0.588358, 0.636658, 0.675248, 0.729728, 0.902308, 1.348638", \
                        "0.652331, 0.661491, 0.684951, 0.733391, 0.772031, 0.826911, 0.996901, 1.443971", \
                        "0.877144, 0.886484, 0.910234, 0.958764, 0.998064, 1.051614, 1.214594, 1.662384", \
                        "1.084499, 1.093869, 1.117529, 1.166579, 1.206369, 1.254049, 1.413009, 1.860969", \
                        "1.400080, 1.409500, 1.433850, 1.482390, 1.514240, 1.555840, 1.711950, 2.160670");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.094040, 0.098080, 0.108050, 0.131310, 0.154750, 0.187480, 0.325720, 0.877000", \
                        "0.094130, 0.098170, 0.108150, 0.131380, 0.154860, 0.187280, 0.325360, 0.877100", \
                        "0.094230, 0.098280, 0.108250, 0.131480, 0.154970, 0.187040, 0.325040, 0.877010", \
                        "0.094410, 0.098470, 0.108440, 0.131640, 0.155170, 0.186580, 0.324250, 0.877150", \
                        "0.095050, 0.099110, 0.109010, 0.132200, 0.155520, 0.184760, 0.321430, 0.876850", \
                        "0.096700, 0.100630, 0.110150, 0.134190, 0.152990, 0.177640, 0.314110, 0.876210", \
                        "0.097380, 0.101240, 0.111180, 0.133010, 0.146230, 0.168450, 0.309110, 0.875960", \
                        "0.099140, 0.103530, 0.110950, 0.120300, 0.129370, 0.149910, 0.304580, 0.875460");
            }
        }
    }
}
