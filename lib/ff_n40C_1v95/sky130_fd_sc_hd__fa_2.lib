/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__fa_2.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__fa_2") {
    /* left out: B-COUT-positive_unate: fall_transition at slew 80.67 ps, load 46.839 fF is 0.626 of the bound after 3 rounds of midpoints */
    /* left out: CIN-COUT-positive_unate: needs 13 added index points, more than the 12 allowed; fall_transition at slew 801.83 ps, load 19.913 fF is 1.074 of the bound in round 2 */
    /* left out: A-SUM-negative_unate: fall_transition at slew 80.67 ps, load 60.296 fF is 0.709 of the bound after 3 rounds of midpoints */
    /* left out: B-SUM-negative_unate: needs 14 added index points, more than the 12 allowed; fall_transition at slew 229.12 ps, load 56.465 fF is 0.757 of the bound in round 1 */
    area : 22.521600;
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
        capacitance : 0.0078055;
        rise_capacitance : 0.0078703;
        fall_capacitance : 0.0077408;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0072305;
        rise_capacitance : 0.0074276;
        fall_capacitance : 0.0070333;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("CIN") {
        direction : "input";
        capacitance : 0.0052631;
        rise_capacitance : 0.0052894;
        fall_capacitance : 0.0052367;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("COUT") {
        direction : "output";
        function : "(A&B) | (A&CIN) | (B&CIN)";
        max_capacitance : 0.2767662;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.093037, 0.098415, 0.111250, 0.141172, 0.216778, 0.427439, 1.027467", \
                        "0.096991, 0.102369, 0.115209, 0.145144, 0.220818, 0.431153, 1.031031", \
                        "0.105485, 0.110869, 0.123710, 0.153640, 0.229332, 0.440249, 1.039963", \
                        "0.124129, 0.129503, 0.142317, 0.172176, 0.247823, 0.458783, 1.058088", \
                        "0.156275, 0.162088, 0.175625, 0.206195, 0.282075, 0.493106, 1.093431", \
                        "0.190307, 0.197320, 0.213175, 0.246331, 0.323348, 0.534454, 1.134624", \
                        "0.200219, 0.207979, 0.225689, 0.261589, 0.340029, 0.551039, 1.151439", \
                        "0.198070, 0.206580, 0.226360, 0.266200, 0.347410, 0.558460, 1.158610");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.022484, 0.027094, 0.039344, 0.073400, 0.174894, 0.475984, 1.339268", \
                        "0.022488, 0.027095, 0.039349, 0.073405, 0.174900, 0.475993, 1.339202", \
                        "0.022490, 0.027096, 0.039350, 0.073416, 0.174894, 0.475931, 1.339096", \
                        "0.022564, 0.027168, 0.039418, 0.073467, 0.174934, 0.475994, 1.339249", \
                        "0.025436, 0.030044, 0.042030, 0.075269, 0.175524, 0.476032, 1.339246", \
                        "0.032490, 0.037603, 0.049678, 0.081020, 0.177839, 0.476520, 1.339180", \
                        "0.037350, 0.043100, 0.056110, 0.086820, 0.180300, 0.476970, 1.339520", \
                        "0.043120, 0.049550, 0.064170, 0.095380, 0.184780, 0.477770, 1.339730");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.206778, 0.212963, 0.227047, 0.255234, 0.307419, 0.410750, 0.651909", \
                        "0.211914, 0.218100, 0.232185, 0.260394, 0.312616, 0.415646, 0.656263", \
                        "0.223183, 0.229367, 0.243443, 0.271651, 0.323955, 0.427504, 0.665683", \
                        "0.247943, 0.254125, 0.268195, 0.296399, 0.348702, 0.452273, 0.693257", \
                        "0.304621, 0.310794, 0.324846, 0.353029, 0.405343, 0.508988, 0.750531", \
                        "0.424415, 0.430967, 0.445854, 0.475574, 0.529834, 0.634744, 0.876304", \
                        "0.516509, 0.523489, 0.539359, 0.571089, 0.628519, 0.736809, 0.980129", \
                        "0.638470, 0.645990, 0.663190, 0.697700, 0.759780, 0.873120, 1.119250");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.035525, 0.039318, 0.048222, 0.066824, 0.106482, 0.208610, 0.505234", \
                        "0.035526, 0.039320, 0.048223, 0.066827, 0.106427, 0.208545, 0.505167", \
                        "0.035526, 0.039318, 0.048222, 0.066826, 0.106473, 0.208624, 0.504943", \
                        "0.035517, 0.039310, 0.048216, 0.066829, 0.106422, 0.208520, 0.505058", \
                        "0.035479, 0.039274, 0.048193, 0.066824, 0.106459, 0.208656, 0.504721", \
                        "0.040118, 0.043904, 0.052867, 0.071491, 0.110260, 0.210450, 0.505110", \
                        "0.045340, 0.049200, 0.058460, 0.077800, 0.116860, 0.215760, 0.507890", \
                        "0.052930, 0.056890, 0.066590, 0.087000, 0.126750, 0.224120, 0.511400");
            }
        }
    }
    pin ("SUM") {
        direction : "output";
        function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
        max_capacitance : 0.2729290;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!B&!CIN) | (B&CIN)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.100634, 0.106252, 0.119541, 0.150085, 0.225883, 0.434080, 1.029097", \
                        "0.103736, 0.109354, 0.122646, 0.153199, 0.229000, 0.437099, 1.032501", \
                        "0.110119, 0.115734, 0.129029, 0.159575, 0.235356, 0.444280, 1.039343", \
                        "0.124287, 0.129879, 0.143123, 0.173591, 0.249335, 0.458118, 1.052568", \
                        "0.149244, 0.155122, 0.168882, 0.199961, 0.276100, 0.484999, 1.080441", \
                        "0.177182, 0.183842, 0.199061, 0.231842, 0.308920, 0.518124, 1.113284", \
                        "0.183539, 0.190829, 0.207549, 0.242309, 0.320489, 0.529659, 1.124749", \
                        "0.176890, 0.184810, 0.203370, 0.241390, 0.321710, 0.530990, 1.126040");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025315, 0.030047, 0.042579, 0.076997, 0.178319, 0.477641, 1.339825", \
                        "0.025322, 0.030053, 0.042587, 0.077011, 0.178322, 0.477640, 1.339764", \
                        "0.025302, 0.030035, 0.042565, 0.076997, 0.178338, 0.477673, 1.339626", \
                        "0.025295, 0.030011, 0.042531, 0.076954, 0.178290, 0.477673, 1.339793", \
                        "0.027300, 0.032033, 0.044456, 0.078440, 0.178918, 0.477681, 1.339787", \
                        "0.033080, 0.037947, 0.050089, 0.082630, 0.180870, 0.478369, 1.339920", \
                        "0.037800, 0.043100, 0.055630, 0.087190, 0.182920, 0.478830, 1.340120", \
                        "0.043520, 0.049420, 0.063140, 0.094550, 0.186710, 0.479520, 1.340400");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.259287, 0.265305, 0.279325, 0.307985, 0.361280, 0.465107, 0.702936", \
                        "0.263870, 0.269878, 0.283891, 0.312587, 0.365935, 0.469405, 0.706677", \
                        "0.274728, 0.280719, 0.294688, 0.323346, 0.376785, 0.481063, 0.715711", \
                        "0.297767, 0.303753, 0.317705, 0.346325, 0.399731, 0.504002, 0.742353", \
                        "0.346585, 0.352564, 0.366497, 0.395071, 0.448418, 0.552642, 0.790881", \
                        "0.448664, 0.454824, 0.469194, 0.498594, 0.553124, 0.658074, 0.896284", \
                        "0.528409, 0.534789, 0.549719, 0.580359, 0.637009, 0.744709, 0.984829", \
                        "0.637760, 0.644470, 0.660190, 0.692560, 0.752370, 0.863860, 1.106750");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045490, 0.048780, 0.057007, 0.074965, 0.113372, 0.209942, 0.488317", \
                        "0.045498, 0.048788, 0.057014, 0.074970, 0.113366, 0.209924, 0.488270", \
                        "0.045496, 0.048786, 0.057012, 0.074973, 0.113395, 0.209931, 0.487680", \
                        "0.045465, 0.048753, 0.056980, 0.074942, 0.113350, 0.209970, 0.487904", \
                        "0.045253, 0.048546, 0.056782, 0.074767, 0.113264, 0.209932, 0.488113", \
                        "0.048598, 0.051857, 0.060029, 0.077920, 0.115750, 0.211050, 0.488320", \
                        "0.052690, 0.055960, 0.064260, 0.082570, 0.120870, 0.215830, 0.490400", \
                        "0.058820, 0.062100, 0.070550, 0.089490, 0.128440, 0.222660, 0.495260");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!CIN) | (A&CIN)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.096938, 0.102527, 0.115776, 0.146283, 0.222091, 0.430736, 1.025907", \
                        "0.100310, 0.105899, 0.119152, 0.149676, 0.225523, 0.434021, 1.029491", \
                        "0.108308, 0.113896, 0.127150, 0.157673, 0.233546, 0.442643, 1.037613", \
                        "0.126845, 0.132402, 0.145593, 0.176019, 0.251837, 0.460898, 1.055698", \
                        "0.159198, 0.165077, 0.178803, 0.209800, 0.285994, 0.495116, 1.090571", \
                        "0.194566, 0.201394, 0.216897, 0.249711, 0.326534, 0.535964, 1.131414", \
                        "0.206129, 0.213569, 0.230659, 0.265659, 0.343449, 0.552509, 1.148449", \
                        "0.207340, 0.215360, 0.234210, 0.272600, 0.352470, 0.561380, 1.156890");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025168, 0.029906, 0.042458, 0.076924, 0.178389, 0.477917, 1.340101", \
                        "0.025176, 0.029914, 0.042462, 0.076939, 0.178405, 0.477923, 1.340020", \
                        "0.025154, 0.029893, 0.042443, 0.076930, 0.178389, 0.477901, 1.339913", \
                        "0.025097, 0.029827, 0.042380, 0.076880, 0.178393, 0.477907, 1.340086", \
                        "0.027801, 0.032447, 0.044677, 0.078565, 0.179087, 0.478007, 1.340100", \
                        "0.034782, 0.039650, 0.051487, 0.083197, 0.180903, 0.478930, 1.340250", \
                        "0.039700, 0.045040, 0.057500, 0.088180, 0.182920, 0.479160, 1.340970", \
                        "0.045550, 0.051480, 0.065230, 0.095920, 0.186650, 0.479570, 1.341330");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.250752, 0.256774, 0.270816, 0.299532, 0.353009, 0.456687, 0.694822", \
                        "0.254461, 0.260479, 0.274520, 0.303286, 0.356805, 0.460306, 0.697896", \
                        "0.264874, 0.270875, 0.284871, 0.313602, 0.367192, 0.471599, 0.706885", \
                        "0.289489, 0.295485, 0.309470, 0.338174, 0.391759, 0.496243, 0.734207", \
                        "0.346929, 0.352923, 0.366901, 0.395591, 0.449177, 0.553737, 0.792141", \
                        "0.471074, 0.477324, 0.491894, 0.521724, 0.576824, 0.682254, 0.920914", \
                        "0.566909, 0.573459, 0.588779, 0.620209, 0.678039, 0.786929, 1.028009", \
                        "0.694300, 0.701280, 0.717720, 0.751580, 0.813550, 0.926590, 1.170790");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045546, 0.048840, 0.057081, 0.075066, 0.113499, 0.210048, 0.488598", \
                        "0.045574, 0.048867, 0.057109, 0.075095, 0.113529, 0.210132, 0.488194", \
                        "0.045623, 0.048915, 0.057156, 0.075148, 0.113597, 0.210180, 0.488535", \
                        "0.045679, 0.048970, 0.057213, 0.075211, 0.113663, 0.210194, 0.488341", \
                        "0.045617, 0.048908, 0.057162, 0.075187, 0.113695, 0.210365, 0.488613", \
                        "0.050510, 0.053720, 0.061860, 0.079720, 0.117120, 0.211930, 0.489310", \
                        "0.056320, 0.059540, 0.067790, 0.086020, 0.123990, 0.218090, 0.492170", \
                        "0.065210, 0.068470, 0.076930, 0.095860, 0.133990, 0.226070, 0.498010");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.096432, 0.101994, 0.115189, 0.145613, 0.221319, 0.430010, 1.025077", \
                        "0.100149, 0.105711, 0.118909, 0.149347, 0.225063, 0.433578, 1.028961", \
                        "0.108602, 0.114161, 0.127363, 0.157802, 0.233548, 0.442300, 1.037733", \
                        "0.129086, 0.134606, 0.147726, 0.178048, 0.253716, 0.462559, 1.057328", \
                        "0.164004, 0.169854, 0.183475, 0.214322, 0.290358, 0.499233, 1.094521", \
                        "0.197597, 0.204542, 0.220279, 0.253032, 0.329534, 0.538934, 1.134234", \
                        "0.206719, 0.214259, 0.231689, 0.266959, 0.344329, 0.553219, 1.148939", \
                        "0.203830, 0.211910, 0.231110, 0.270100, 0.349670, 0.558150, 1.153640");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025085, 0.029821, 0.042350, 0.076779, 0.178153, 0.477661, 1.339892", \
                        "0.025094, 0.029831, 0.042362, 0.076784, 0.178139, 0.477618, 1.339723", \
                        "0.025078, 0.029813, 0.042343, 0.076773, 0.178124, 0.477576, 1.339599", \
                        "0.024908, 0.029651, 0.042207, 0.076674, 0.178080, 0.477559, 1.339767", \
                        "0.028407, 0.032901, 0.044865, 0.078605, 0.178875, 0.477589, 1.339749", \
                        "0.036514, 0.041378, 0.052915, 0.083747, 0.181003, 0.478847, 1.339820", \
                        "0.041880, 0.047290, 0.059700, 0.089470, 0.183030, 0.479300, 1.340650", \
                        "0.048320, 0.054210, 0.068090, 0.098120, 0.187070, 0.479620, 1.341270");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.238210, 0.244247, 0.258308, 0.287053, 0.340835, 0.444379, 0.682252", \
                        "0.240042, 0.246060, 0.260099, 0.288858, 0.342415, 0.445509, 0.682597", \
                        "0.247180, 0.253173, 0.267148, 0.295838, 0.349404, 0.453682, 0.687776", \
                        "0.269601, 0.275581, 0.289526, 0.318162, 0.371670, 0.476043, 0.713474", \
                        "0.329638, 0.335610, 0.349532, 0.378093, 0.431474, 0.535829, 0.774031", \
                        "0.470224, 0.476454, 0.490964, 0.520464, 0.574694, 0.679324, 0.917354", \
                        "0.574739, 0.581469, 0.597229, 0.629439, 0.687289, 0.794839, 1.034749", \
                        "0.708350, 0.715610, 0.732760, 0.768170, 0.831890, 0.943610, 1.186040");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045470, 0.048761, 0.056990, 0.074931, 0.113295, 0.209778, 0.487737", \
                        "0.045475, 0.048766, 0.056991, 0.074932, 0.113283, 0.209740, 0.488235", \
                        "0.045475, 0.048763, 0.056989, 0.074930, 0.113266, 0.209813, 0.488170", \
                        "0.045427, 0.048715, 0.056941, 0.074884, 0.113252, 0.209824, 0.488259", \
                        "0.045099, 0.048395, 0.056634, 0.074621, 0.113095, 0.209793, 0.488104", \
                        "0.050810, 0.053930, 0.061770, 0.078870, 0.115630, 0.210690, 0.488440", \
                        "0.059800, 0.063000, 0.071170, 0.088820, 0.124290, 0.216890, 0.491050", \
                        "0.070850, 0.074130, 0.082790, 0.101890, 0.137590, 0.224970, 0.496490");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&B) | (A&!B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.323064, 0.328681, 0.341583, 0.370989, 0.445980, 0.655135, 1.251597", \
                        "0.327003, 0.332622, 0.345526, 0.374942, 0.449917, 0.658740, 1.254541", \
                        "0.337309, 0.342925, 0.355833, 0.385254, 0.460271, 0.669607, 1.263223", \
                        "0.363683, 0.369301, 0.382209, 0.411631, 0.486660, 0.696192, 1.292118", \
                        "0.428213, 0.433836, 0.446752, 0.476179, 0.551220, 0.760811, 1.357411", \
                        "0.572734, 0.578484, 0.591584, 0.621134, 0.696184, 0.905824, 1.501654", \
                        "0.817300, 0.823630, 0.837840, 0.868260, 0.943440, 1.153280, 1.749740");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.026984, 0.031111, 0.042266, 0.075200, 0.176794, 0.477017, 1.339118", \
                        "0.026986, 0.031115, 0.042267, 0.075198, 0.176789, 0.477022, 1.339013", \
                        "0.026988, 0.031117, 0.042269, 0.075203, 0.176803, 0.476953, 1.339041", \
                        "0.026996, 0.031124, 0.042271, 0.075207, 0.176811, 0.476965, 1.339019", \
                        "0.027035, 0.031157, 0.042308, 0.075220, 0.176804, 0.477028, 1.339110", \
                        "0.027960, 0.032030, 0.043040, 0.075620, 0.176940, 0.477070, 1.339140", \
                        "0.031780, 0.036130, 0.046910, 0.077910, 0.177810, 0.477870, 1.339680");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.252202, 0.257270, 0.269071, 0.293043, 0.338307, 0.431855, 0.662271", \
                        "0.256172, 0.261241, 0.273039, 0.297015, 0.342307, 0.435576, 0.665866", \
                        "0.264921, 0.270007, 0.281785, 0.305741, 0.351052, 0.444479, 0.674454", \
                        "0.283905, 0.288978, 0.300733, 0.324654, 0.369942, 0.463329, 0.692229", \
                        "0.319824, 0.324898, 0.336661, 0.360584, 0.405890, 0.499397, 0.729510", \
                        "0.362049, 0.366874, 0.378145, 0.401465, 0.446484, 0.540404, 0.771324", \
                        "0.387060, 0.391880, 0.403150, 0.426380, 0.471080, 0.564450, 0.794900");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.033629, 0.036533, 0.043631, 0.059056, 0.094440, 0.190164, 0.475217", \
                        "0.033625, 0.036529, 0.043626, 0.059056, 0.094438, 0.190142, 0.474974", \
                        "0.033619, 0.036521, 0.043621, 0.059043, 0.094450, 0.190135, 0.474992", \
                        "0.033614, 0.036514, 0.043616, 0.059045, 0.094419, 0.189994, 0.475141", \
                        "0.033693, 0.036594, 0.043684, 0.059104, 0.094460, 0.190172, 0.474707", \
                        "0.031714, 0.034592, 0.041805, 0.057765, 0.094177, 0.191040, 0.476040", \
                        "0.031880, 0.034730, 0.041900, 0.057640, 0.093720, 0.190160, 0.477040");
            }
        }
    }
}
