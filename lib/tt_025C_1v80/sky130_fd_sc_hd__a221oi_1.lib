/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__a221oi_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__a221oi_1") {
    area : 8.758400;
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
    pin ("A1") {
        direction : "input";
        capacitance : 0.0021689;
        rise_capacitance : 0.0022430;
        fall_capacitance : 0.0020948;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0021816;
        rise_capacitance : 0.0022953;
        fall_capacitance : 0.0020680;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.0022167;
        rise_capacitance : 0.0023509;
        fall_capacitance : 0.0020824;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.0022035;
        rise_capacitance : 0.0023621;
        fall_capacitance : 0.0020449;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C1") {
        direction : "input";
        capacitance : 0.0022418;
        rise_capacitance : 0.0024705;
        fall_capacitance : 0.0020131;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        max_capacitance : 0.0353751;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.247988, 0.262164, 0.290804, 0.348311, 0.463978, 0.697877, 1.184427", \
                        "0.251432, 0.265740, 0.294663, 0.352662, 0.468851, 0.702338, 1.189561", \
                        "0.261523, 0.275856, 0.304929, 0.363326, 0.480371, 0.715373, 1.201213", \
                        "0.287378, 0.301605, 0.330498, 0.388772, 0.506108, 0.742319, 1.230808", \
                        "0.344306, 0.358437, 0.387021, 0.444775, 0.561467, 0.797391, 1.286501", \
                        "0.457754, 0.473164, 0.503784, 0.563574, 0.679884, 0.914804, 1.401164", \
                        "0.653800, 0.673170, 0.711060, 0.783600, 0.919600, 1.172130, 1.654060");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.190777, 0.209396, 0.247267, 0.324105, 0.479989, 0.796278, 1.480300", \
                        "0.190794, 0.209406, 0.247274, 0.324106, 0.479984, 0.796267, 1.480261", \
                        "0.190827, 0.209419, 0.247284, 0.324118, 0.479980, 0.796285, 1.480228", \
                        "0.190867, 0.209455, 0.247307, 0.324122, 0.479989, 0.796280, 1.480190", \
                        "0.191448, 0.209937, 0.247583, 0.324219, 0.479973, 0.796289, 1.480328", \
                        "0.212829, 0.229786, 0.264677, 0.336896, 0.486390, 0.796640, 1.480330", \
                        "0.278020, 0.296370, 0.333090, 0.406050, 0.550160, 0.838240, 1.493170");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.045141, 0.049254, 0.057296, 0.072727, 0.101945, 0.158385, 0.267652", \
                        "0.049825, 0.053896, 0.061894, 0.077306, 0.106533, 0.162465, 0.271740", \
                        "0.061246, 0.065119, 0.072852, 0.088019, 0.117199, 0.172974, 0.281392", \
                        "0.088660, 0.092573, 0.100004, 0.113857, 0.141999, 0.197504, 0.305856", \
                        "0.129488, 0.135115, 0.145818, 0.165322, 0.198989, 0.255036, 0.362756", \
                        "0.177553, 0.185856, 0.201709, 0.230754, 0.281150, 0.363818, 0.493354", \
                        "0.214310, 0.226690, 0.250480, 0.294310, 0.370990, 0.497370, 0.694770");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.057820, 0.062511, 0.071824, 0.090122, 0.125927, 0.196349, 0.338649", \
                        "0.056992, 0.061757, 0.071174, 0.089622, 0.125476, 0.196435, 0.338921", \
                        "0.055659, 0.060187, 0.069388, 0.088135, 0.124695, 0.195888, 0.339063", \
                        "0.063997, 0.067603, 0.075127, 0.090912, 0.124328, 0.194529, 0.338760", \
                        "0.092432, 0.096711, 0.104904, 0.120123, 0.147607, 0.206311, 0.340207", \
                        "0.143856, 0.149904, 0.161335, 0.182032, 0.218207, 0.280057, 0.390234", \
                        "0.233500, 0.242850, 0.260390, 0.291800, 0.344980, 0.431400, 0.570100");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.271371, 0.284898, 0.312332, 0.367605, 0.478483, 0.704261, 1.178867", \
                        "0.275744, 0.289347, 0.316942, 0.372527, 0.484419, 0.708683, 1.183501", \
                        "0.287475, 0.301152, 0.328870, 0.384748, 0.497133, 0.723525, 1.195693", \
                        "0.314671, 0.328337, 0.356044, 0.411968, 0.524673, 0.751999, 1.227468", \
                        "0.372106, 0.385718, 0.413312, 0.469036, 0.581525, 0.808841, 1.284671", \
                        "0.488214, 0.502724, 0.531684, 0.588154, 0.700404, 0.927304, 1.400794", \
                        "0.693020, 0.710780, 0.745840, 0.813770, 0.942810, 1.184930, 1.653850");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.212861, 0.230914, 0.267621, 0.342101, 0.493094, 0.799503, 1.466601", \
                        "0.212867, 0.230916, 0.267626, 0.342104, 0.493103, 0.799492, 1.466621", \
                        "0.212876, 0.230921, 0.267626, 0.342103, 0.493116, 0.799509, 1.466560", \
                        "0.212869, 0.230925, 0.267640, 0.342095, 0.493088, 0.799504, 1.466604", \
                        "0.213107, 0.231115, 0.267756, 0.342151, 0.493103, 0.799515, 1.466444", \
                        "0.230773, 0.247589, 0.282025, 0.352763, 0.498400, 0.799770, 1.466510", \
                        "0.294030, 0.311870, 0.347590, 0.418540, 0.558620, 0.839600, 1.479110");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.051653, 0.055706, 0.063649, 0.078922, 0.108094, 0.164384, 0.273622", \
                        "0.056204, 0.060248, 0.068197, 0.083545, 0.112646, 0.168036, 0.277428", \
                        "0.065892, 0.069858, 0.077700, 0.092952, 0.122203, 0.178245, 0.285833", \
                        "0.087699, 0.091744, 0.099606, 0.114402, 0.143184, 0.199113, 0.307948", \
                        "0.124837, 0.129862, 0.139471, 0.157267, 0.189388, 0.246868, 0.355922", \
                        "0.173823, 0.181143, 0.195090, 0.220593, 0.264891, 0.338700, 0.462184", \
                        "0.216500, 0.227670, 0.249040, 0.288280, 0.356380, 0.467910, 0.641770");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.057973, 0.062559, 0.071737, 0.089887, 0.125565, 0.196378, 0.338816", \
                        "0.057546, 0.062154, 0.071372, 0.089512, 0.125365, 0.195948, 0.338548", \
                        "0.056774, 0.061304, 0.070454, 0.088861, 0.124847, 0.195829, 0.338946", \
                        "0.061234, 0.065237, 0.073478, 0.090396, 0.124904, 0.195137, 0.338766", \
                        "0.081401, 0.085327, 0.093104, 0.108404, 0.138456, 0.202372, 0.340061", \
                        "0.123681, 0.128546, 0.137969, 0.155760, 0.188588, 0.250041, 0.370472", \
                        "0.202460, 0.209560, 0.223070, 0.247930, 0.291480, 0.365940, 0.496060");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.220088, 0.234509, 0.263648, 0.322102, 0.439579, 0.676902, 1.158107", \
                        "0.222833, 0.237396, 0.266823, 0.325773, 0.443765, 0.680791, 1.162711", \
                        "0.231790, 0.246371, 0.275932, 0.335273, 0.454145, 0.692749, 1.173283", \
                        "0.256524, 0.271014, 0.300384, 0.359585, 0.478700, 0.718295, 1.200898", \
                        "0.314248, 0.328637, 0.357713, 0.416402, 0.534892, 0.774321, 1.258441", \
                        "0.435045, 0.451784, 0.484654, 0.547874, 0.666684, 0.905464, 1.389074", \
                        "0.644780, 0.668280, 0.713380, 0.796800, 0.945890, 1.209530, 1.695600");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.194838, 0.213746, 0.252251, 0.330448, 0.489227, 0.811547, 1.466515", \
                        "0.194850, 0.213752, 0.252257, 0.330445, 0.489225, 0.811606, 1.466436", \
                        "0.194871, 0.213760, 0.252264, 0.330456, 0.489227, 0.811595, 1.466585", \
                        "0.194883, 0.213782, 0.252277, 0.330450, 0.489197, 0.811617, 1.466583", \
                        "0.197448, 0.215604, 0.253098, 0.330701, 0.489240, 0.811618, 1.466581", \
                        "0.234321, 0.250223, 0.283199, 0.352944, 0.500539, 0.812430, 1.466530", \
                        "0.331860, 0.350460, 0.387010, 0.457860, 0.595050, 0.870420, 1.481900");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.043738, 0.047148, 0.053896, 0.067157, 0.093260, 0.145754, 0.250902", \
                        "0.048235, 0.051651, 0.058432, 0.071765, 0.097852, 0.150062, 0.255288", \
                        "0.058752, 0.062136, 0.068894, 0.082267, 0.108582, 0.160615, 0.265202", \
                        "0.082104, 0.086009, 0.093418, 0.106855, 0.132965, 0.185161, 0.289802", \
                        "0.113062, 0.118979, 0.130196, 0.150510, 0.185311, 0.241965, 0.346815", \
                        "0.143735, 0.152830, 0.170111, 0.201481, 0.255125, 0.341537, 0.474744", \
                        "0.152090, 0.166060, 0.192670, 0.241150, 0.324390, 0.458550, 0.663460");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.053358, 0.057336, 0.065483, 0.082136, 0.116289, 0.185953, 0.328194", \
                        "0.053068, 0.057094, 0.065304, 0.082069, 0.116161, 0.185652, 0.328135", \
                        "0.052586, 0.056495, 0.064602, 0.081629, 0.116124, 0.185865, 0.327703", \
                        "0.062753, 0.065905, 0.072553, 0.086806, 0.118007, 0.185795, 0.327935", \
                        "0.093374, 0.097241, 0.104805, 0.119215, 0.145876, 0.201866, 0.331115", \
                        "0.150477, 0.155873, 0.166270, 0.185646, 0.220319, 0.280762, 0.388664", \
                        "0.251070, 0.259360, 0.275180, 0.304110, 0.354300, 0.437410, 0.571940");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.241766, 0.255285, 0.282712, 0.338003, 0.448948, 0.674606, 1.133397", \
                        "0.245442, 0.259038, 0.286622, 0.342193, 0.454048, 0.678333, 1.137201", \
                        "0.256017, 0.269688, 0.297390, 0.353243, 0.465602, 0.691981, 1.148193", \
                        "0.282528, 0.296188, 0.323876, 0.379771, 0.492402, 0.719497, 1.178008", \
                        "0.342488, 0.356102, 0.383702, 0.439430, 0.551887, 0.779101, 1.238941", \
                        "0.472644, 0.487944, 0.518164, 0.576084, 0.688744, 0.915924, 1.375824", \
                        "0.702810, 0.723960, 0.764950, 0.841920, 0.981660, 1.230830, 1.693100");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.212858, 0.230911, 0.267620, 0.342091, 0.493111, 0.799437, 1.421663", \
                        "0.212863, 0.230913, 0.267621, 0.342090, 0.493093, 0.799495, 1.421645", \
                        "0.212868, 0.230915, 0.267627, 0.342102, 0.493084, 0.799457, 1.421511", \
                        "0.212857, 0.230915, 0.267633, 0.342107, 0.493118, 0.799466, 1.421563", \
                        "0.213744, 0.231531, 0.267974, 0.342220, 0.493119, 0.799444, 1.421557", \
                        "0.246079, 0.261680, 0.293957, 0.361296, 0.502560, 0.800030, 1.421670", \
                        "0.347160, 0.364760, 0.399470, 0.466750, 0.596340, 0.857840, 1.436940");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.048779, 0.052183, 0.058927, 0.072154, 0.098338, 0.150729, 0.255802", \
                        "0.053313, 0.056728, 0.063514, 0.076869, 0.102967, 0.154657, 0.259990", \
                        "0.062530, 0.065948, 0.072745, 0.086151, 0.112523, 0.164820, 0.268704", \
                        "0.081781, 0.085537, 0.092847, 0.106699, 0.133201, 0.185717, 0.290800", \
                        "0.111734, 0.116849, 0.126590, 0.144474, 0.176304, 0.232770, 0.338829", \
                        "0.145459, 0.153385, 0.168434, 0.195708, 0.242382, 0.318476, 0.443094", \
                        "0.161300, 0.173920, 0.197890, 0.241290, 0.315280, 0.433530, 0.613710");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.053281, 0.057264, 0.065422, 0.082081, 0.116221, 0.185983, 0.328066", \
                        "0.053178, 0.057176, 0.065350, 0.082080, 0.116262, 0.185919, 0.328192", \
                        "0.052992, 0.056921, 0.065068, 0.081854, 0.116173, 0.185989, 0.327926", \
                        "0.058507, 0.062013, 0.069365, 0.084810, 0.117519, 0.185984, 0.327988", \
                        "0.080179, 0.083787, 0.091005, 0.105497, 0.134300, 0.195755, 0.329911", \
                        "0.126686, 0.131141, 0.139885, 0.156718, 0.188345, 0.247863, 0.366227", \
                        "0.214220, 0.220600, 0.232970, 0.256090, 0.297400, 0.369320, 0.495860");
            }
        }
        timing () {
            related_pin : "C1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.180321, 0.194066, 0.221821, 0.277561, 0.389206, 0.615525, 1.091127", \
                        "0.182928, 0.196761, 0.224687, 0.280798, 0.393374, 0.618521, 1.094541", \
                        "0.191832, 0.205658, 0.233618, 0.289932, 0.403000, 0.630207, 1.103733", \
                        "0.216912, 0.230617, 0.258395, 0.314489, 0.427533, 0.655352, 1.131458", \
                        "0.280184, 0.293623, 0.320973, 0.376462, 0.488739, 0.715967, 1.192701", \
                        "0.424625, 0.440234, 0.470464, 0.527164, 0.636434, 0.861744, 1.337614", \
                        "0.662020, 0.684990, 0.729430, 0.812350, 0.959560, 1.208020, 1.680980");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.212282, 0.230473, 0.267360, 0.342013, 0.493107, 0.799446, 1.466587", \
                        "0.212151, 0.230374, 0.267310, 0.341990, 0.493109, 0.799512, 1.466513", \
                        "0.211786, 0.230098, 0.267154, 0.341948, 0.493102, 0.799499, 1.466524", \
                        "0.209841, 0.228617, 0.266308, 0.341667, 0.493054, 0.799510, 1.466501", \
                        "0.210936, 0.228289, 0.264000, 0.338078, 0.492297, 0.799471, 1.466606", \
                        "0.263250, 0.278159, 0.308154, 0.370755, 0.505049, 0.798280, 1.466620", \
                        "0.371910, 0.392680, 0.432500, 0.506270, 0.638500, 0.884010, 1.484990");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.022718, 0.024664, 0.028549, 0.036315, 0.051833, 0.084053, 0.148077", \
                        "0.027558, 0.029522, 0.033477, 0.041324, 0.056982, 0.088671, 0.153140", \
                        "0.038262, 0.040595, 0.044879, 0.052805, 0.068535, 0.100346, 0.164351", \
                        "0.053053, 0.056721, 0.063486, 0.075299, 0.094635, 0.126800, 0.190734", \
                        "0.068800, 0.074636, 0.085414, 0.104173, 0.134696, 0.181775, 0.251898", \
                        "0.076382, 0.085664, 0.102828, 0.132757, 0.181526, 0.256019, 0.365497", \
                        "0.049900, 0.064550, 0.091750, 0.139280, 0.217010, 0.335810, 0.509320");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0010169, 0.0020680, 0.0042057, 0.0085531, 0.0173944, 0.0353751");
                values ("0.028274, 0.030874, 0.036160, 0.046834, 0.068426, 0.111540, 0.198685", \
                        "0.028301, 0.030864, 0.036128, 0.046857, 0.068216, 0.111927, 0.199328", \
                        "0.032981, 0.034940, 0.039188, 0.048467, 0.068831, 0.111507, 0.200032", \
                        "0.050373, 0.052129, 0.055722, 0.062646, 0.078422, 0.115966, 0.199633", \
                        "0.083722, 0.085956, 0.090495, 0.099525, 0.116492, 0.147215, 0.214966", \
                        "0.144104, 0.147161, 0.153404, 0.165754, 0.188950, 0.230140, 0.299363", \
                        "0.252630, 0.257070, 0.266150, 0.284200, 0.318070, 0.377070, 0.474050");
            }
        }
    }
}
