/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__sdfrtp_4.spice, corner ff_n40C_1v95 */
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
        capacitance : 0.0023884;
        rise_capacitance : 0.0025146;
        fall_capacitance : 0.0022623;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "min_pulse_width";
            rise_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.113525, 0.115967, 0.123901");
            }
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.163574, 0.195923, 0.603027");
            }
        }
    }
    pin ("D") {
        direction : "input";
        capacitance : 0.0016116;
        rise_capacitance : 0.0017005;
        fall_capacitance : 0.0015226;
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
                values ("0.087891, 0.121094, 0.205078", \
                        "0.057617, 0.090820, 0.171875", \
                        "0.097656, 0.128906, 0.192383");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.168945, 0.209961, 0.631836", \
                        "0.145508, 0.187500, 0.612305", \
                        "0.150391, 0.192383, 0.624023");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "!SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.048828, -0.082031, -0.128906", \
                        "-0.035156, -0.067383, -0.115234", \
                        "-0.085937, -0.116211, -0.172852");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.095703, -0.136719, -0.488281", \
                        "-0.079102, -0.120117, -0.488281", \
                        "-0.088867, -0.130859, -0.538086");
            }
        }
    }
    pin ("RESET_B") {
        direction : "input";
        capacitance : 0.0037895;
        rise_capacitance : 0.0038109;
        fall_capacitance : 0.0037680;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "recovery_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.117187, -0.097656, 0.424805", \
                        "-0.153320, -0.133789, 0.360352", \
                        "-0.198242, -0.180664, 0.277344");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "removal_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.176392, 0.200562, 0.548828", \
                        "0.207153, 0.231323, 0.577393", \
                        "0.248901, 0.271973, 0.601562");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_type : "min_pulse_width";
            fall_constraint ("width_3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.211182, 0.292358, 1.056519");
            }
        }
    }
    pin ("SCD") {
        direction : "input";
        capacitance : 0.0018760;
        rise_capacitance : 0.0018819;
        fall_capacitance : 0.0018701;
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
                values ("0.159180, 0.182617, 0.303711", \
                        "0.126953, 0.150391, 0.271484", \
                        "0.167969, 0.191406, 0.303711");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.224609, 0.263672, 0.640625", \
                        "0.204102, 0.243164, 0.621094", \
                        "0.219727, 0.258789, 0.649414");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            when : "SCE";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.106445, -0.129883, -0.230469", \
                        "-0.093750, -0.117187, -0.218750", \
                        "-0.154297, -0.177734, -0.288086");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.132812, -0.171875, -0.501953", \
                        "-0.124023, -0.162109, -0.500977", \
                        "-0.153320, -0.192383, -0.567383");
            }
        }
    }
    pin ("SCE") {
        direction : "input";
        capacitance : 0.0036174;
        rise_capacitance : 0.0037332;
        fall_capacitance : 0.0035015;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.220703, 0.243164, 0.427734", \
                        "0.198242, 0.220703, 0.394531", \
                        "0.206055, 0.229492, 0.415039");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("0.200195, 0.233398, 0.602539", \
                        "0.177734, 0.210938, 0.582031", \
                        "0.182617, 0.215820, 0.594727");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "hold_rising";
            rise_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.091797, -0.132812, -0.159180", \
                        "-0.079102, -0.120117, -0.145508", \
                        "-0.139648, -0.164062, -0.161133");
            }
            fall_constraint ("constraint_3x3") {
                index_1 ("0.0100000, 0.1224745, 1.5000000");
                index_2 ("0.0100000, 0.1224745, 1.5000000");
                values ("-0.107422, -0.154297, -0.440430", \
                        "-0.092773, -0.140625, -0.425781", \
                        "-0.121094, -0.154297, -0.475586");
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
                values ("0.218897, 0.222937, 0.233787, 0.260107, 0.326987, 0.526337, 1.162547", \
                        "0.223071, 0.227111, 0.237961, 0.264281, 0.331241, 0.530491, 1.164841", \
                        "0.232713, 0.236743, 0.247603, 0.273923, 0.340913, 0.539993, 1.174993", \
                        "0.250868, 0.254898, 0.265758, 0.292078, 0.359078, 0.558408, 1.195178", \
                        "0.273451, 0.277491, 0.288341, 0.314681, 0.381681, 0.580981, 1.218081", \
                        "0.293844, 0.297884, 0.308744, 0.335084, 0.402094, 0.601334, 1.237584", \
                        "0.293020, 0.297050, 0.307930, 0.334290, 0.401310, 0.600550, 1.237410");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.026780, 0.029840, 0.038600, 0.063890, 0.146260, 0.426570, 1.342700", \
                        "0.026770, 0.029840, 0.038600, 0.063890, 0.146250, 0.426570, 1.342640", \
                        "0.026780, 0.029840, 0.038610, 0.063900, 0.146270, 0.426520, 1.342730", \
                        "0.026780, 0.029850, 0.038610, 0.063900, 0.146260, 0.426520, 1.342690", \
                        "0.026790, 0.029870, 0.038630, 0.063910, 0.146280, 0.426580, 1.342530", \
                        "0.026830, 0.029890, 0.038650, 0.063940, 0.146280, 0.426570, 1.342650", \
                        "0.026900, 0.030030, 0.038760, 0.064020, 0.146360, 0.426580, 1.342660");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.271137, 0.274687, 0.284377, 0.307187, 0.353997, 0.453657, 0.719257", \
                        "0.275421, 0.278981, 0.288671, 0.311491, 0.358381, 0.458221, 0.726191", \
                        "0.285583, 0.289163, 0.298843, 0.321663, 0.368583, 0.467923, 0.733073", \
                        "0.303558, 0.307118, 0.316798, 0.339618, 0.386558, 0.486538, 0.752348", \
                        "0.324731, 0.328291, 0.337961, 0.360781, 0.407731, 0.507831, 0.772031", \
                        "0.342074, 0.345634, 0.355314, 0.378144, 0.425104, 0.524854, 0.790064", \
                        "0.333810, 0.337370, 0.347050, 0.369890, 0.416860, 0.516610, 0.786620");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.038470, 0.040260, 0.045710, 0.059960, 0.093910, 0.192560, 0.525820", \
                        "0.038470, 0.040260, 0.045700, 0.059960, 0.093910, 0.192580, 0.525270", \
                        "0.038470, 0.040260, 0.045710, 0.059960, 0.093910, 0.192410, 0.525650", \
                        "0.038480, 0.040260, 0.045710, 0.059970, 0.093920, 0.192540, 0.525450", \
                        "0.038480, 0.040280, 0.045730, 0.059970, 0.093910, 0.192540, 0.525410", \
                        "0.038500, 0.040280, 0.045750, 0.059980, 0.093970, 0.192600, 0.525460", \
                        "0.038550, 0.040320, 0.045780, 0.060070, 0.094080, 0.192720, 0.525860");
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
                values ("0.181437, 0.185117, 0.195227, 0.219407, 0.240397, 0.267507, 0.357217, 0.615527", \
                        "0.186631, 0.190321, 0.200421, 0.224611, 0.245641, 0.272841, 0.362751, 0.620851", \
                        "0.199263, 0.202953, 0.213033, 0.237223, 0.258253, 0.285483, 0.375833, 0.632183", \
                        "0.229348, 0.233028, 0.243108, 0.267278, 0.288288, 0.315508, 0.406008, 0.663058", \
                        "0.300381, 0.304061, 0.314131, 0.338261, 0.359221, 0.386421, 0.477031, 0.735631", \
                        "0.454204, 0.458124, 0.468914, 0.494694, 0.516814, 0.544624, 0.635184, 0.892974", \
                        "0.712070, 0.716620, 0.729420, 0.760780, 0.787620, 0.818930, 0.911040, 1.167840");
            }
            fall_transition ("delay_7x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0299869, 0.0538178, 0.1733464, 0.5583465");
                values ("0.042260, 0.044110, 0.049850, 0.065280, 0.076630, 0.091940, 0.179170, 0.517970", \
                        "0.042280, 0.044120, 0.049870, 0.065290, 0.076630, 0.091930, 0.179080, 0.517770", \
                        "0.042290, 0.044140, 0.049870, 0.065290, 0.076650, 0.091940, 0.179150, 0.517970", \
                        "0.042240, 0.044090, 0.049840, 0.065280, 0.076640, 0.091940, 0.179270, 0.517900", \
                        "0.042040, 0.043900, 0.049680, 0.065160, 0.076580, 0.091980, 0.179280, 0.517660", \
                        "0.051450, 0.053150, 0.058550, 0.073040, 0.083020, 0.096310, 0.180210, 0.518230", \
                        "0.076280, 0.078010, 0.083850, 0.098760, 0.106340, 0.114430, 0.185760, 0.519550");
            }
        }
        timing () {
            related_pin : "RESET_B";
            timing_sense : "positive_unate";
            timing_type : "clear";
            when : "CLK";
            cell_fall ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.179677, 0.183377, 0.193527, 0.217617, 0.267127, 0.358217, 0.617597", \
                        "0.184961, 0.188651, 0.198801, 0.222921, 0.272481, 0.363691, 0.621541", \
                        "0.197743, 0.201463, 0.211573, 0.235703, 0.285073, 0.376503, 0.634203", \
                        "0.228418, 0.232128, 0.242218, 0.266428, 0.314678, 0.405408, 0.663558", \
                        "0.301371, 0.305041, 0.315191, 0.339571, 0.383041, 0.472311, 0.731161", \
                        "0.458244, 0.461344, 0.469564, 0.488094, 0.525654, 0.613854, 0.872314", \
                        "0.506732, 0.509722, 0.517742, 0.536042, 0.573702, 0.662322, 0.921022", \
                        "0.559779, 0.562779, 0.570809, 0.589209, 0.627229, 0.716279, 0.976739", \
                        "0.686010, 0.689100, 0.697360, 0.716320, 0.755400, 0.845500, 1.104240");
            }
            fall_transition ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.8018255, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0016105, 0.0051874, 0.0167085, 0.0538178, 0.1733464, 0.5583465");
                values ("0.044230, 0.045980, 0.051440, 0.066700, 0.094690, 0.180600, 0.518220", \
                        "0.044260, 0.046010, 0.051480, 0.066720, 0.094570, 0.180510, 0.517980", \
                        "0.044380, 0.046120, 0.051570, 0.066760, 0.094110, 0.180280, 0.518200", \
                        "0.044680, 0.046420, 0.051910, 0.066570, 0.092280, 0.179400, 0.518010", \
                        "0.045220, 0.047020, 0.052340, 0.063380, 0.086000, 0.177340, 0.517760", \
                        "0.039850, 0.040470, 0.042640, 0.050240, 0.077400, 0.175750, 0.517690", \
                        "0.034880, 0.035920, 0.039220, 0.048760, 0.077500, 0.176370, 0.517630", \
                        "0.032240, 0.033570, 0.037650, 0.048390, 0.077990, 0.176940, 0.518360", \
                        "0.031100, 0.032640, 0.037320, 0.049240, 0.079730, 0.178410, 0.518700");
            }
        }
    }
}
