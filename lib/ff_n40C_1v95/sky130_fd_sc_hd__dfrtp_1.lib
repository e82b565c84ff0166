/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__dfrtp_1.spice, corner ff_n40C_1v95 */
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
        capacitance : 0.0017858;
        rise_capacitance : 0.0018686;
        fall_capacitance : 0.0017030;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.093384, 0.119629, 0.164795");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.143433, 0.186768, 0.645752");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0019582;
        rise_capacitance : 0.0020220;
        fall_capacitance : 0.0018943;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.053711, 0.083984, 0.114258", \
                        "0.022461, 0.051758, 0.078125", \
                        "0.041016, 0.065430, 0.080078");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.078125, 0.125000, 0.502930", \
                        "0.049805, 0.097656, 0.476562", \
                        "0.023438, 0.071289, 0.450195");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.020508, -0.048828, -0.044922", \
                        "-0.001953, -0.028320, -0.024414", \
                        "-0.030273, -0.053711, -0.057617");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.026367, -0.074219, -0.377930", \
                        "0.001953, -0.044922, -0.368164", \
                        "0.028320, -0.018555, -0.354492");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0038524;
        rise_capacitance : 0.0038585;
        fall_capacitance : 0.0038463;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.121094, -0.101562, 0.261719", \
                        "-0.159180, -0.140625, 0.189453", \
                        "-0.225586, -0.207031, 0.071289");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.184082, 0.208252, 0.554321", \
                        "0.218140, 0.241211, 0.585083", \
                        "0.279663, 0.302734, 0.631226");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.198364, 0.258789, 0.848389");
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
                values ("0.183147, 0.189777, 0.204637, 0.238957, 0.324537, 0.545707, 1.122117", \
                        "0.187331, 0.193961, 0.208821, 0.243171, 0.328811, 0.549781, 1.124401", \
                        "0.197103, 0.203743, 0.218593, 0.252953, 0.338663, 0.559773, 1.134743", \
                        "0.217138, 0.223778, 0.238628, 0.272998, 0.358718, 0.579848, 1.158718", \
                        "0.243711, 0.250341, 0.265211, 0.299571, 0.385271, 0.606191, 1.182291", \
                        "0.269824, 0.276464, 0.291334, 0.325704, 0.411444, 0.632754, 1.209014", \
                        "0.277290, 0.283950, 0.298830, 0.333190, 0.418920, 0.640150, 1.217140");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.022860, 0.029150, 0.045380, 0.089370, 0.208870, 0.523960, 1.346360", \
                        "0.022860, 0.029150, 0.045390, 0.089370, 0.208840, 0.523950, 1.346220", \
                        "0.022860, 0.029150, 0.045390, 0.089370, 0.208870, 0.523980, 1.346340", \
                        "0.022860, 0.029160, 0.045400, 0.089380, 0.208870, 0.523970, 1.346310", \
                        "0.022880, 0.029170, 0.045400, 0.089380, 0.208870, 0.523970, 1.346160", \
                        "0.022910, 0.029220, 0.045450, 0.089370, 0.208860, 0.523980, 1.346170", \
                        "0.023110, 0.029420, 0.045560, 0.089450, 0.208930, 0.524020, 1.346320");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.208837, 0.214547, 0.226097, 0.247977, 0.291047, 0.388217, 0.633237", \
                        "0.213071, 0.218781, 0.230331, 0.252241, 0.295391, 0.392451, 0.639831", \
                        "0.223143, 0.228853, 0.240403, 0.262323, 0.305563, 0.402893, 0.645463", \
                        "0.243008, 0.248718, 0.260278, 0.282198, 0.325458, 0.422718, 0.668438", \
                        "0.268121, 0.273841, 0.285391, 0.307321, 0.350571, 0.448031, 0.700251", \
                        "0.291384, 0.297104, 0.308654, 0.330594, 0.373854, 0.471134, 0.719484", \
                        "0.292560, 0.298260, 0.309850, 0.331780, 0.375040, 0.472720, 0.717580");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.022210, 0.025760, 0.033490, 0.051080, 0.094620, 0.212320, 0.532520", \
                        "0.022200, 0.025770, 0.033490, 0.051080, 0.094590, 0.212310, 0.532830", \
                        "0.022210, 0.025770, 0.033500, 0.051100, 0.094550, 0.212300, 0.532660", \
                        "0.022220, 0.025780, 0.033500, 0.051090, 0.094640, 0.212350, 0.532670", \
                        "0.022220, 0.025790, 0.033510, 0.051100, 0.094610, 0.212230, 0.532590", \
                        "0.022250, 0.025810, 0.033520, 0.051160, 0.094690, 0.212210, 0.532950", \
                        "0.022310, 0.025910, 0.033650, 0.051220, 0.094790, 0.212350, 0.533040");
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
                values ("0.104317, 0.110437, 0.122957, 0.146907, 0.189937, 0.285447, 0.531357", \
                        "0.109371, 0.115481, 0.128011, 0.151991, 0.195361, 0.289911, 0.535401", \
                        "0.121983, 0.128083, 0.140583, 0.164563, 0.208013, 0.303073, 0.548213", \
                        "0.152488, 0.158558, 0.170998, 0.194918, 0.238418, 0.333878, 0.578288", \
                        "0.221531, 0.227841, 0.240641, 0.264801, 0.308311, 0.403781, 0.648471", \
                        "0.340694, 0.348364, 0.364064, 0.392764, 0.437784, 0.533344, 0.777424", \
                        "0.426639, 0.435149, 0.452659, 0.484529, 0.530559, 0.626019, 0.869849", \
                        "0.539120, 0.548500, 0.567980, 0.603080, 0.650110, 0.745340, 0.989980");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.024570, 0.028490, 0.037150, 0.054790, 0.094330, 0.210260, 0.532010", \
                        "0.024590, 0.028510, 0.037170, 0.054810, 0.094350, 0.210310, 0.531640", \
                        "0.024570, 0.028490, 0.037170, 0.054820, 0.094340, 0.210340, 0.532040", \
                        "0.024460, 0.028400, 0.037120, 0.054830, 0.094330, 0.210370, 0.532100", \
                        "0.027020, 0.030780, 0.039040, 0.055800, 0.094620, 0.210250, 0.532030", \
                        "0.037200, 0.041500, 0.050850, 0.065530, 0.098410, 0.211210, 0.532160", \
                        "0.044140, 0.048820, 0.058960, 0.072440, 0.101240, 0.211640, 0.532510", \
                        "0.052210, 0.057320, 0.068140, 0.079960, 0.104260, 0.212190, 0.532480");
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
                values ("0.103607, 0.109597, 0.121657, 0.144107, 0.187387, 0.288177, 0.534107", \
                        "0.108691, 0.114671, 0.126731, 0.149211, 0.192831, 0.292751, 0.539221", \
                        "0.121303, 0.127283, 0.139333, 0.161803, 0.205533, 0.305953, 0.551413", \
                        "0.151768, 0.157728, 0.169728, 0.192188, 0.236078, 0.337008, 0.582788", \
                        "0.220581, 0.226801, 0.239231, 0.262141, 0.306651, 0.407571, 0.652331", \
                        "0.339374, 0.346914, 0.362194, 0.389844, 0.439404, 0.540674, 0.785574", \
                        "0.425469, 0.433829, 0.450889, 0.481929, 0.535979, 0.637159, 0.882159", \
                        "0.538490, 0.547740, 0.566660, 0.601440, 0.660980, 0.762080, 1.006030");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0013034, 0.0033977, 0.0088571, 0.0230886, 0.0601874, 0.1568963");
                values ("0.024600, 0.028100, 0.035600, 0.052690, 0.096610, 0.217680, 0.534450", \
                        "0.024600, 0.028100, 0.035600, 0.052700, 0.096640, 0.217560, 0.534020", \
                        "0.024580, 0.028090, 0.035610, 0.052720, 0.096740, 0.217520, 0.534390", \
                        "0.024520, 0.028060, 0.035630, 0.052840, 0.097130, 0.217450, 0.533950", \
                        "0.027250, 0.030610, 0.037800, 0.054440, 0.098950, 0.217100, 0.533100", \
                        "0.037220, 0.041090, 0.049420, 0.066480, 0.108070, 0.218490, 0.532360", \
                        "0.043970, 0.048170, 0.057450, 0.075850, 0.114860, 0.219550, 0.532830", \
                        "0.051730, 0.056330, 0.066620, 0.087190, 0.123210, 0.220650, 0.533180");
            }
        }
    }
}
