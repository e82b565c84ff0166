/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__sdfrtp_4.spice, corner tt_025C_1v80 */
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
        capacitance : 0.0023092;
        rise_capacitance : 0.0024225;
        fall_capacitance : 0.0021958;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.175171, 0.174561, 0.362549");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.241089, 0.252075, 0.725098");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0015521;
        rise_capacitance : 0.0016183;
        fall_capacitance : 0.0014860;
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
                values ("0.138672, 0.177734, 0.404297", \
                        "0.097656, 0.136719, 0.361328", \
                        "0.055664, 0.094727, 0.291992");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.284180, 0.326172, 0.835938", \
                        "0.241211, 0.283203, 0.792969", \
                        "0.128906, 0.170898, 0.678711");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "!SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.083984, -0.123047, -0.308594", \
                        "-0.060547, -0.099609, -0.287109", \
                        "-0.038086, -0.076172, -0.264648");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.143555, -0.185547, -0.607422", \
                        "-0.123047, -0.165039, -0.603516", \
                        "-0.041016, -0.083984, -0.567383");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0037186;
        rise_capacitance : 0.0037442;
        fall_capacitance : 0.0036929;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.169922, -0.148437, 0.411133", \
                        "-0.216797, -0.195312, 0.338867", \
                        "-0.392578, -0.373047, 0.087891");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.256592, 0.277466, 0.675171", \
                        "0.297241, 0.319214, 0.714722", \
                        "0.454346, 0.475220, 0.855347");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.303955, 0.387573, 1.336670");
            }
        }
    }
    pin ("SCD") {
        direction : "input";
        capacitance : 0.0018395;
        rise_capacitance : 0.0018455;
        fall_capacitance : 0.0018334;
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
                values ("0.260742, 0.291016, 0.517578", \
                        "0.217773, 0.248047, 0.474609", \
                        "0.174805, 0.205078, 0.423828");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.375977, 0.418945, 0.868164", \
                        "0.332031, 0.375000, 0.825195", \
                        "0.227539, 0.270508, 0.723633");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.180664, -0.210937, -0.417969", \
                        "-0.159180, -0.190430, -0.398437", \
                        "-0.152344, -0.183594, -0.398437");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.197266, -0.239258, -0.632812", \
                        "-0.184570, -0.226562, -0.627930", \
                        "-0.131836, -0.173828, -0.613281");
            }
        }
    }
    pin ("SCE") {
        direction : "input";
        capacitance : 0.0035791;
        rise_capacitance : 0.0037132;
        fall_capacitance : 0.0034451;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.361328, 0.398438, 0.645508", \
                        "0.318359, 0.355469, 0.602539", \
                        "0.208008, 0.245117, 0.538086");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.328125, 0.365234, 0.808594", \
                        "0.285156, 0.322266, 0.764648", \
                        "0.172852, 0.210938, 0.654297");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.156250, -0.198242, -0.353516", \
                        "-0.135742, -0.176758, -0.335937", \
                        "-0.110352, -0.150391, -0.260742");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.166016, -0.215820, -0.572266", \
                        "-0.142578, -0.192383, -0.548828", \
                        "-0.084961, -0.122070, -0.525391");
            }
        }
    }
    pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.5583465;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_sense : "non_unate";
            timing_type : "rising_edge";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.323617, 0.329147, 0.343647, 0.377287, 0.456787, 0.680127, 1.386897", \
                        "0.328461, 0.333981, 0.348481, 0.382131, 0.461711, 0.685001, 1.390451", \
                        "0.339633, 0.345153, 0.359663, 0.393313, 0.472913, 0.696373, 1.401693", \
                        "0.364678, 0.370198, 0.384698, 0.418348, 0.497968, 0.721518, 1.427048", \
                        "0.406271, 0.411791, 0.426291, 0.459951, 0.539581, 0.763201, 1.469711", \
                        "0.461874, 0.467404, 0.481904, 0.515574, 0.595214, 0.818874, 1.526104", \
                        "0.524910, 0.530440, 0.544950, 0.578650, 0.658310, 0.881990, 1.589060");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.037540, 0.041260, 0.051760, 0.081020, 0.172080, 0.480760, 1.499390", \
                        "0.037550, 0.041260, 0.051760, 0.081020, 0.172090, 0.480760, 1.499550", \
                        "0.037550, 0.041260, 0.051760, 0.081020, 0.172080, 0.480800, 1.499430", \
                        "0.037550, 0.041270, 0.051760, 0.081030, 0.172100, 0.480750, 1.499470", \
                        "0.037560, 0.041270, 0.051780, 0.081040, 0.172090, 0.480800, 1.499400", \
                        "0.037580, 0.041300, 0.051810, 0.081080, 0.172130, 0.480760, 1.499580", \
                        "0.037730, 0.041440, 0.051930, 0.081160, 0.172150, 0.480850, 1.499580");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.385037, 0.390567, 0.405037, 0.437027, 0.500527, 0.636397, 1.001037", \
                        "0.389911, 0.395441, 0.409931, 0.441921, 0.505501, 0.641191, 1.007921", \
                        "0.401423, 0.406953, 0.421443, 0.453433, 0.517053, 0.653133, 1.016283", \
                        "0.427058, 0.432598, 0.447078, 0.479078, 0.542708, 0.678728, 1.042018", \
                        "0.467831, 0.473371, 0.487851, 0.519841, 0.583481, 0.719421, 1.081901", \
                        "0.521284, 0.526814, 0.541304, 0.573294, 0.636954, 0.773054, 1.138204", \
                        "0.578850, 0.584380, 0.598870, 0.630870, 0.694540, 0.830750, 1.196830");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.051260, 0.054090, 0.061820, 0.080030, 0.125600, 0.261120, 0.718910", \
                        "0.051260, 0.054100, 0.061820, 0.080020, 0.125590, 0.261090, 0.718780", \
                        "0.051260, 0.054100, 0.061820, 0.080030, 0.125600, 0.261140, 0.718910", \
                        "0.051260, 0.054100, 0.061830, 0.080040, 0.125610, 0.261060, 0.718920", \
                        "0.051260, 0.054110, 0.061840, 0.080060, 0.125600, 0.261020, 0.718770", \
                        "0.051280, 0.054120, 0.061850, 0.080070, 0.125630, 0.261080, 0.718880", \
                        "0.051290, 0.054160, 0.061870, 0.080100, 0.125710, 0.261170, 0.718910");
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
                values ("0.257417, 0.263027, 0.277997, 0.311927, 0.340547, 0.378347, 0.502207, 0.858247", \
                        "0.263081, 0.268691, 0.283671, 0.317621, 0.346261, 0.384141, 0.508231, 0.863041", \
                        "0.276783, 0.282393, 0.297363, 0.331323, 0.359973, 0.397883, 0.522483, 0.875973", \
                        "0.309118, 0.314728, 0.329688, 0.363628, 0.392268, 0.430188, 0.554958, 0.908548", \
                        "0.384971, 0.390571, 0.405521, 0.439421, 0.468021, 0.505901, 0.630771, 0.985611", \
                        "0.561364, 0.566954, 0.581834, 0.615584, 0.644084, 0.681894, 0.806854, 1.161654", \
                        "0.894300, 0.901140, 0.919440, 0.960880, 0.995030, 1.036750, 1.163040, 1.517560");
            }
            fall_transition ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.055130, 0.058080, 0.066380, 0.086920, 0.103090, 0.124880, 0.244790, 0.709220", \
                        "0.055150, 0.058100, 0.066400, 0.086950, 0.103100, 0.124890, 0.244800, 0.709230", \
                        "0.055170, 0.058110, 0.066410, 0.086960, 0.103130, 0.124890, 0.244800, 0.709190", \
                        "0.055160, 0.058090, 0.066390, 0.086960, 0.103120, 0.124910, 0.244790, 0.709000", \
                        "0.055050, 0.057990, 0.066290, 0.086880, 0.103080, 0.124930, 0.244910, 0.709090", \
                        "0.055980, 0.058830, 0.066900, 0.087270, 0.103400, 0.125200, 0.245010, 0.709240", \
                        "0.081360, 0.084380, 0.093140, 0.114320, 0.127350, 0.142580, 0.249260, 0.710060");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "CLK";
            cell_fall ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.254907, 0.260697, 0.275917, 0.309977, 0.338457, 0.378247, 0.505097, 0.861627", \
                        "0.260641, 0.266441, 0.281671, 0.315761, 0.344281, 0.384101, 0.511081, 0.866201", \
                        "0.274443, 0.280243, 0.295483, 0.329583, 0.358153, 0.397903, 0.525163, 0.879413", \
                        "0.307038, 0.312858, 0.328128, 0.362298, 0.391008, 0.430238, 0.556698, 0.911518", \
                        "0.383951, 0.389781, 0.405141, 0.439571, 0.468451, 0.505011, 0.629231, 0.984881", \
                        "0.564664, 0.570614, 0.586344, 0.618104, 0.641044, 0.672354, 0.793744, 1.150104", \
                        "0.636372, 0.642322, 0.656672, 0.684312, 0.705742, 0.736182, 0.857002, 1.212232", \
                        "0.713849, 0.718789, 0.731159, 0.756869, 0.777819, 0.808089, 0.928949, 1.285419", \
                        "0.794609, 0.799179, 0.810859, 0.835979, 0.856869, 0.887279, 1.008719, 1.365769", \
                        "0.881770, 0.886290, 0.897880, 0.923080, 0.944180, 0.974890, 1.096950, 1.454520");
            }
            fall_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.057570, 0.060480, 0.068590, 0.088330, 0.106030, 0.129350, 0.247910, 0.709570", \
                        "0.057600, 0.060530, 0.068640, 0.088380, 0.105990, 0.129230, 0.247880, 0.709650", \
                        "0.057680, 0.060610, 0.068710, 0.088500, 0.105900, 0.128950, 0.247620, 0.709520", \
                        "0.057960, 0.060870, 0.068960, 0.088870, 0.105390, 0.127740, 0.246620, 0.709230", \
                        "0.058600, 0.061500, 0.069630, 0.088950, 0.102550, 0.123270, 0.244140, 0.709180", \
                        "0.060550, 0.063060, 0.068660, 0.078380, 0.087880, 0.108490, 0.240260, 0.708800", \
                        "0.061670, 0.062900, 0.065700, 0.071810, 0.081820, 0.104940, 0.239680, 0.708770", \
                        "0.056680, 0.057240, 0.058780, 0.066670, 0.079090, 0.103850, 0.239460, 0.708900", \
                        "0.047320, 0.048510, 0.052330, 0.064230, 0.078240, 0.103950, 0.240130, 0.709000", \
                        "0.042470, 0.044430, 0.049790, 0.063660, 0.078500, 0.104600, 0.241070, 0.709200");
            }
        }
    }
}
