/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__dfrtp_1.spice, corner ss_n40C_1v60 */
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
        capacitance : 0.0015618;
        rise_capacitance : 0.0016012;
        fall_capacitance : 0.0015223;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.287476, 0.280762, 1.068726");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.447388, 0.455322, 1.653442");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0018033;
        rise_capacitance : 0.0018611;
        fall_capacitance : 0.0017454;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.146484, 0.199219, 0.643555", \
                        "0.088867, 0.140625, 0.585937", \
                        "-0.207031, -0.156250, 0.254883");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.277344, 0.341797, 1.136719", \
                        "0.214844, 0.279297, 1.078125", \
                        "-0.221680, -0.156250, 0.621094");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.064453, -0.117187, -0.519531", \
                        "-0.020508, -0.073242, -0.471680", \
                        "0.246094, 0.195313, -0.189453");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.043945, -0.108398, -0.775391", \
                        "0.003906, -0.059570, -0.738281", \
                        "0.404297, 0.336914, -0.399414");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0035849;
        rise_capacitance : 0.0036074;
        fall_capacitance : 0.0035623;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.290039, -0.274414, 0.261719", \
                        "-0.352539, -0.335937, 0.184570", \
                        "-0.890625, -0.868164, -0.426758");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.515869, 0.541138, 1.208008", \
                        "0.568604, 0.593872, 1.261841", \
                        "1.045410, 1.071777, 1.735352");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.542603, 0.617676, 1.952515");
            }
        }
    }
    pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0953051;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_sense : "non_unate";
            timing_type : "rising_edge";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.493097, 0.505437, 0.533397, 0.598557, 0.761057, 1.180987, 2.272587", \
                        "0.499391, 0.511731, 0.539701, 0.604881, 0.767551, 1.186811, 2.278591", \
                        "0.513853, 0.526183, 0.554163, 0.619363, 0.782113, 1.201533, 2.292943", \
                        "0.547168, 0.559498, 0.587478, 0.652688, 0.815478, 1.235238, 2.327628", \
                        "0.624341, 0.636691, 0.664671, 0.729881, 0.892691, 1.312471, 2.405011", \
                        "0.772184, 0.784534, 0.812514, 0.877734, 1.040564, 1.460504, 2.553614", \
                        "1.030890, 1.043240, 1.071240, 1.136460, 1.299280, 1.719190, 2.811570");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.043600, 0.055480, 0.085740, 0.166430, 0.383810, 0.956760, 2.452700", \
                        "0.043600, 0.055480, 0.085750, 0.166430, 0.383800, 0.956760, 2.452650", \
                        "0.043600, 0.055480, 0.085750, 0.166430, 0.383800, 0.956760, 2.452690", \
                        "0.043600, 0.055490, 0.085750, 0.166430, 0.383800, 0.956740, 2.452700", \
                        "0.043610, 0.055510, 0.085760, 0.166440, 0.383800, 0.956760, 2.452650", \
                        "0.043640, 0.055540, 0.085790, 0.166460, 0.383810, 0.956770, 2.452680", \
                        "0.043740, 0.055610, 0.085870, 0.166500, 0.383840, 0.956790, 2.452710");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.571007, 0.581737, 0.602987, 0.642897, 0.720657, 0.894527, 1.333067", \
                        "0.577311, 0.588051, 0.609301, 0.649251, 0.727181, 0.900491, 1.339011", \
                        "0.591873, 0.602613, 0.623873, 0.663833, 0.741853, 0.915403, 1.354003", \
                        "0.625708, 0.636438, 0.657698, 0.697678, 0.775758, 0.949748, 1.389148", \
                        "0.703241, 0.713971, 0.735261, 0.775241, 0.853331, 1.027251, 1.466001", \
                        "0.849314, 0.860054, 0.881354, 0.921344, 0.999454, 1.173354, 1.612084", \
                        "1.104340, 1.115110, 1.136410, 1.176420, 1.254550, 1.428590, 1.867480");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.044250, 0.050160, 0.063340, 0.094170, 0.170430, 0.377160, 0.941950", \
                        "0.044260, 0.050170, 0.063350, 0.094170, 0.170450, 0.377130, 0.941880", \
                        "0.044260, 0.050170, 0.063350, 0.094170, 0.170460, 0.377140, 0.941990", \
                        "0.044280, 0.050180, 0.063360, 0.094180, 0.170450, 0.377200, 0.942050", \
                        "0.044290, 0.050210, 0.063380, 0.094180, 0.170440, 0.377220, 0.942040", \
                        "0.044320, 0.050230, 0.063410, 0.094210, 0.170500, 0.377210, 0.942050", \
                        "0.044370, 0.050310, 0.063490, 0.094290, 0.170590, 0.377230, 0.941990");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "!CLK";
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.283697, 0.295097, 0.318137, 0.362177, 0.445427, 0.616857, 1.054557", \
                        "0.290811, 0.302221, 0.325281, 0.369371, 0.452821, 0.622771, 1.060991", \
                        "0.308063, 0.319463, 0.342523, 0.386653, 0.470273, 0.641403, 1.075163", \
                        "0.348958, 0.360338, 0.383408, 0.427518, 0.511208, 0.682808, 1.118758", \
                        "0.444921, 0.456311, 0.479351, 0.523411, 0.607141, 0.778941, 1.216001", \
                        "0.668164, 0.679484, 0.702404, 0.746384, 0.830124, 1.002094, 1.439864", \
                        "0.873079, 0.884369, 0.907269, 0.951219, 1.034959, 1.207049, 1.645049", \
                        "1.172720, 1.185230, 1.209990, 1.255920, 1.340460, 1.512550, 1.950240");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.048120, 0.054710, 0.069850, 0.104620, 0.176080, 0.374370, 0.939600", \
                        "0.048130, 0.054740, 0.069870, 0.104630, 0.176090, 0.374340, 0.939660", \
                        "0.048150, 0.054760, 0.069890, 0.104640, 0.176080, 0.374360, 0.939530", \
                        "0.048170, 0.054780, 0.069920, 0.104680, 0.176090, 0.374410, 0.939640", \
                        "0.048170, 0.054770, 0.069940, 0.104720, 0.176110, 0.374350, 0.939470", \
                        "0.048090, 0.054750, 0.069990, 0.104810, 0.176130, 0.374380, 0.939590", \
                        "0.048260, 0.054890, 0.070130, 0.104860, 0.176140, 0.374400, 0.939690", \
                        "0.055760, 0.062110, 0.076490, 0.109330, 0.177660, 0.374530, 0.939610");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "CLK";
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.281507, 0.292707, 0.314797, 0.355837, 0.434497, 0.610617, 1.060717", \
                        "0.288631, 0.299841, 0.321951, 0.363051, 0.441901, 0.616601, 1.066831", \
                        "0.305913, 0.317103, 0.339223, 0.380343, 0.459363, 0.635303, 1.081483", \
                        "0.346838, 0.358008, 0.380118, 0.421228, 0.500328, 0.676808, 1.124628", \
                        "0.442801, 0.453991, 0.476081, 0.517161, 0.596321, 0.773411, 1.222011", \
                        "0.666144, 0.677274, 0.699254, 0.740264, 0.819594, 0.998274, 1.446204", \
                        "0.871139, 0.882259, 0.904229, 0.945249, 1.024839, 1.205579, 1.651499", \
                        "1.170570, 1.182920, 1.206740, 1.249790, 1.331210, 1.515440, 1.957220");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.048130, 0.053900, 0.066860, 0.097220, 0.172850, 0.391620, 0.952880", \
                        "0.048130, 0.053920, 0.066870, 0.097240, 0.172870, 0.391700, 0.952910", \
                        "0.048150, 0.053930, 0.066880, 0.097240, 0.172910, 0.391710, 0.952860", \
                        "0.048160, 0.053940, 0.066900, 0.097270, 0.172940, 0.391730, 0.952870", \
                        "0.048150, 0.053940, 0.066940, 0.097330, 0.173150, 0.392010, 0.952490", \
                        "0.048110, 0.053970, 0.067040, 0.097490, 0.173950, 0.392300, 0.951190", \
                        "0.048330, 0.054180, 0.067230, 0.097700, 0.174980, 0.392340, 0.949100", \
                        "0.056100, 0.061600, 0.073740, 0.102650, 0.178940, 0.392200, 0.945340");
            }
        }
    }
}
