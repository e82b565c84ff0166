/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__fa_2.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__fa_2") {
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
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0072305;
        rise_capacitance : 0.0074276;
        fall_capacitance : 0.0070333;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("CIN") {
        direction : "input";
        capacitance : 0.0052631;
        rise_capacitance : 0.0052894;
        fall_capacitance : 0.0052367;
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
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.093037, 0.098415, 0.111250, 0.141172, 0.216778, 0.427439, 1.027467", \
                        "0.096991, 0.102369, 0.115209, 0.145144, 0.220818, 0.431153, 1.031031", \
                        "0.105485, 0.110869, 0.123710, 0.153640, 0.229332, 0.440249, 1.039963", \
                        "0.124129, 0.129503, 0.142317, 0.172176, 0.247823, 0.458783, 1.058088", \
                        "0.156275, 0.162088, 0.175625, 0.206195, 0.282075, 0.493106, 1.093431", \
                        "0.190307, 0.197320, 0.213175, 0.246331, 0.323348, 0.534454, 1.134624", \
                        "0.198070, 0.206580, 0.226360, 0.266200, 0.347410, 0.558460, 1.158610");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.022484, 0.027094, 0.039344, 0.073400, 0.174894, 0.475984, 1.339268", \
                        "0.022488, 0.027095, 0.039349, 0.073405, 0.174900, 0.475993, 1.339202", \
                        "0.022490, 0.027096, 0.039350, 0.073416, 0.174894, 0.475931, 1.339096", \
                        "0.022564, 0.027168, 0.039418, 0.073467, 0.174934, 0.475994, 1.339249", \
                        "0.025436, 0.030044, 0.042030, 0.075269, 0.175524, 0.476032, 1.339246", \
                        "0.032490, 0.037603, 0.049678, 0.081020, 0.177839, 0.476520, 1.339180", \
                        "0.043120, 0.049550, 0.064170, 0.095380, 0.184780, 0.477770, 1.339730");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.206778, 0.212963, 0.227047, 0.255234, 0.307419, 0.410750, 0.651909", \
                        "0.211914, 0.218100, 0.232185, 0.260394, 0.312616, 0.415646, 0.656263", \
                        "0.223183, 0.229367, 0.243443, 0.271651, 0.323955, 0.427504, 0.665683", \
                        "0.247943, 0.254125, 0.268195, 0.296399, 0.348702, 0.452273, 0.693257", \
                        "0.304621, 0.310794, 0.324846, 0.353029, 0.405343, 0.508988, 0.750531", \
                        "0.424415, 0.430967, 0.445854, 0.475574, 0.529834, 0.634744, 0.876304", \
                        "0.638470, 0.645990, 0.663190, 0.697700, 0.759780, 0.873120, 1.119250");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.035525, 0.039318, 0.048222, 0.066824, 0.106482, 0.208610, 0.505234", \
                        "0.035526, 0.039320, 0.048223, 0.066827, 0.106427, 0.208545, 0.505167", \
                        "0.035526, 0.039318, 0.048222, 0.066826, 0.106473, 0.208624, 0.504943", \
                        "0.035517, 0.039310, 0.048216, 0.066829, 0.106422, 0.208520, 0.505058", \
                        "0.035479, 0.039274, 0.048193, 0.066824, 0.106459, 0.208656, 0.504721", \
                        "0.040118, 0.043904, 0.052867, 0.071491, 0.110260, 0.210450, 0.505110", \
                        "0.052930, 0.056890, 0.066590, 0.087000, 0.126750, 0.224120, 0.511400");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.094598, 0.100416, 0.114194, 0.145657, 0.222648, 0.433686, 1.033757", \
                        "0.098609, 0.104429, 0.118210, 0.149685, 0.226745, 0.437431, 1.037441", \
                        "0.106692, 0.112512, 0.126292, 0.157764, 0.234837, 0.446077, 1.045893", \
                        "0.126888, 0.132238, 0.144960, 0.175135, 0.252128, 0.463380, 1.062798", \
                        "0.163199, 0.169142, 0.182746, 0.213142, 0.288540, 0.498717, 1.098721", \
                        "0.198179, 0.205484, 0.221860, 0.255221, 0.331683, 0.542174, 1.141924", \
                        "0.207800, 0.216550, 0.236920, 0.277660, 0.358600, 0.568720, 1.168430");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.024569, 0.029419, 0.042066, 0.076260, 0.176549, 0.476443, 1.339554", \
                        "0.024566, 0.029417, 0.042065, 0.076264, 0.176558, 0.476430, 1.339524", \
                        "0.024543, 0.029399, 0.042052, 0.076270, 0.176553, 0.476475, 1.339419", \
                        "0.022800, 0.027408, 0.039667, 0.076339, 0.176589, 0.476424, 1.339464", \
                        "0.027009, 0.031440, 0.043026, 0.075860, 0.175877, 0.476206, 1.339451", \
                        "0.035088, 0.040265, 0.052133, 0.082376, 0.178329, 0.477040, 1.339550", \
                        "0.046580, 0.053110, 0.067870, 0.098540, 0.185900, 0.478230, 1.340430");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.206037, 0.212227, 0.226323, 0.254538, 0.306946, 0.413588, 0.661257", \
                        "0.209706, 0.215896, 0.229989, 0.258225, 0.310546, 0.417774, 0.665202", \
                        "0.219251, 0.225435, 0.239511, 0.267739, 0.320105, 0.428813, 0.673686", \
                        "0.244239, 0.250414, 0.264475, 0.292684, 0.345050, 0.451445, 0.699233", \
                        "0.307351, 0.313521, 0.327566, 0.355752, 0.408088, 0.511781, 0.753171", \
                        "0.446644, 0.453384, 0.468694, 0.499064, 0.553724, 0.658574, 0.900044", \
                        "0.674390, 0.682490, 0.701090, 0.738580, 0.805320, 0.921340, 1.168040");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.035510, 0.039303, 0.048209, 0.066809, 0.106441, 0.218168, 0.512272", \
                        "0.035510, 0.039302, 0.048209, 0.066809, 0.106426, 0.218203, 0.512376", \
                        "0.035510, 0.039302, 0.048209, 0.066806, 0.106402, 0.218104, 0.512449", \
                        "0.035504, 0.039295, 0.048202, 0.066805, 0.106402, 0.218096, 0.512390", \
                        "0.035456, 0.039250, 0.048164, 0.066785, 0.106390, 0.208435, 0.504789", \
                        "0.042749, 0.046490, 0.055330, 0.073500, 0.111140, 0.210630, 0.505840", \
                        "0.061280, 0.065390, 0.075600, 0.097140, 0.136210, 0.228860, 0.513560");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.089735, 0.095568, 0.109362, 0.140823, 0.217798, 0.428903, 1.029027", \
                        "0.093734, 0.099569, 0.113366, 0.144840, 0.221848, 0.432751, 1.033171", \
                        "0.102956, 0.108793, 0.122589, 0.154051, 0.231070, 0.442177, 1.042833", \
                        "0.124649, 0.130450, 0.144173, 0.175505, 0.252410, 0.463600, 1.062728", \
                        "0.159602, 0.166105, 0.180913, 0.213257, 0.290596, 0.501817, 1.102161", \
                        "0.191970, 0.199856, 0.217799, 0.253947, 0.332947, 0.544524, 1.144774", \
                        "0.195460, 0.204760, 0.226780, 0.271460, 0.357170, 0.568730, 1.168960");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.024776, 0.029588, 0.042176, 0.076314, 0.176549, 0.476465, 1.339545", \
                        "0.024778, 0.029592, 0.042179, 0.076317, 0.176559, 0.476470, 1.339518", \
                        "0.024777, 0.029587, 0.042177, 0.076329, 0.176571, 0.476427, 1.339340", \
                        "0.024868, 0.029685, 0.042289, 0.076425, 0.176607, 0.476415, 1.339466", \
                        "0.029937, 0.034656, 0.046611, 0.079381, 0.177697, 0.476464, 1.339400", \
                        "0.038901, 0.044619, 0.057474, 0.087927, 0.181450, 0.477588, 1.339540", \
                        "0.051720, 0.058720, 0.075000, 0.107670, 0.192560, 0.479560, 1.340440");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.188332, 0.194339, 0.208116, 0.235995, 0.290919, 0.401618, 0.649491", \
                        "0.192467, 0.198476, 0.212250, 0.240145, 0.294890, 0.405249, 0.652329", \
                        "0.202857, 0.208868, 0.222631, 0.250520, 0.305209, 0.416089, 0.661443", \
                        "0.228992, 0.234993, 0.248744, 0.276616, 0.331598, 0.442640, 0.689858", \
                        "0.293177, 0.299165, 0.312887, 0.340695, 0.396393, 0.507565, 0.755611", \
                        "0.430364, 0.436990, 0.452094, 0.482334, 0.540884, 0.654074, 0.902584", \
                        "0.653000, 0.660970, 0.679300, 0.716460, 0.786220, 0.914410, 1.170580");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.034055, 0.037756, 0.046551, 0.065143, 0.115269, 0.219211, 0.512696", \
                        "0.034056, 0.037756, 0.046550, 0.065138, 0.115299, 0.219243, 0.512730", \
                        "0.034055, 0.037755, 0.046550, 0.065139, 0.115301, 0.219186, 0.512305", \
                        "0.034045, 0.037745, 0.046540, 0.065144, 0.115336, 0.219321, 0.512569", \
                        "0.033936, 0.037645, 0.046470, 0.065138, 0.115374, 0.219180, 0.512526", \
                        "0.041908, 0.045592, 0.054403, 0.072720, 0.122180, 0.222620, 0.513750", \
                        "0.059820, 0.063890, 0.074030, 0.095820, 0.151280, 0.246450, 0.524520");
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
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.100634, 0.106252, 0.119541, 0.150085, 0.225883, 0.434080, 1.029097", \
                        "0.103736, 0.109354, 0.122646, 0.153199, 0.229000, 0.437099, 1.032501", \
                        "0.110119, 0.115734, 0.129029, 0.159575, 0.235356, 0.444280, 1.039343", \
                        "0.124287, 0.129879, 0.143123, 0.173591, 0.249335, 0.458118, 1.052568", \
                        "0.149244, 0.155122, 0.168882, 0.199961, 0.276100, 0.484999, 1.080441", \
                        "0.177182, 0.183842, 0.199061, 0.231842, 0.308920, 0.518124, 1.113284", \
                        "0.176890, 0.184810, 0.203370, 0.241390, 0.321710, 0.530990, 1.126040");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025315, 0.030047, 0.042579, 0.076997, 0.178319, 0.477641, 1.339825", \
                        "0.025322, 0.030053, 0.042587, 0.077011, 0.178322, 0.477640, 1.339764", \
                        "0.025302, 0.030035, 0.042565, 0.076997, 0.178338, 0.477673, 1.339626", \
                        "0.025295, 0.030011, 0.042531, 0.076954, 0.178290, 0.477673, 1.339793", \
                        "0.027300, 0.032033, 0.044456, 0.078440, 0.178918, 0.477681, 1.339787", \
                        "0.033080, 0.037947, 0.050089, 0.082630, 0.180870, 0.478369, 1.339920", \
                        "0.043520, 0.049420, 0.063140, 0.094550, 0.186710, 0.479520, 1.340400");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.259287, 0.265305, 0.279325, 0.307985, 0.361280, 0.465107, 0.702936", \
                        "0.263870, 0.269878, 0.283891, 0.312587, 0.365935, 0.469405, 0.706677", \
                        "0.274728, 0.280719, 0.294688, 0.323346, 0.376785, 0.481063, 0.715711", \
                        "0.297767, 0.303753, 0.317705, 0.346325, 0.399731, 0.504002, 0.742353", \
                        "0.346585, 0.352564, 0.366497, 0.395071, 0.448418, 0.552642, 0.790881", \
                        "0.448664, 0.454824, 0.469194, 0.498594, 0.553124, 0.658074, 0.896284", \
                        "0.637760, 0.644470, 0.660190, 0.692560, 0.752370, 0.863860, 1.106750");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045490, 0.048780, 0.057007, 0.074965, 0.113372, 0.209942, 0.488317", \
                        "0.045498, 0.048788, 0.057014, 0.074970, 0.113366, 0.209924, 0.488270", \
                        "0.045496, 0.048786, 0.057012, 0.074973, 0.113395, 0.209931, 0.487680", \
                        "0.045465, 0.048753, 0.056980, 0.074942, 0.113350, 0.209970, 0.487904", \
                        "0.045253, 0.048546, 0.056782, 0.074767, 0.113264, 0.209932, 0.488113", \
                        "0.048598, 0.051857, 0.060029, 0.077920, 0.115750, 0.211050, 0.488320", \
                        "0.058820, 0.062100, 0.070550, 0.089490, 0.128440, 0.222660, 0.495260");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!B&CIN) | (B&!CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.338391, 0.343906, 0.356770, 0.386363, 0.461455, 0.670625, 1.266607", \
                        "0.343524, 0.349043, 0.361910, 0.391527, 0.466730, 0.675550, 1.271431", \
                        "0.355501, 0.361017, 0.373884, 0.403505, 0.478751, 0.688212, 1.281863", \
                        "0.381141, 0.386656, 0.399521, 0.429150, 0.504409, 0.713948, 1.310198", \
                        "0.437907, 0.443420, 0.456287, 0.485921, 0.561189, 0.770751, 1.367321", \
                        "0.560944, 0.566524, 0.579464, 0.609164, 0.684434, 0.893894, 1.489034", \
                        "0.791070, 0.797350, 0.811580, 0.842540, 0.918320, 1.127800, 1.723520");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.026043, 0.030301, 0.041875, 0.075371, 0.176976, 0.477019, 1.339158", \
                        "0.026046, 0.030304, 0.041875, 0.075370, 0.176983, 0.477016, 1.339215", \
                        "0.026048, 0.030306, 0.041877, 0.075367, 0.176984, 0.477023, 1.339203", \
                        "0.026052, 0.030307, 0.041879, 0.075371, 0.176968, 0.477007, 1.339209", \
                        "0.026060, 0.030318, 0.041896, 0.075380, 0.176967, 0.477015, 1.339130", \
                        "0.026510, 0.030740, 0.042240, 0.075570, 0.177080, 0.477020, 1.339170", \
                        "0.031360, 0.035730, 0.046780, 0.078650, 0.178280, 0.477280, 1.339150");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.243285, 0.248270, 0.259885, 0.283658, 0.328878, 0.425990, 0.661195", \
                        "0.247203, 0.252189, 0.263804, 0.287582, 0.332876, 0.429512, 0.664680", \
                        "0.255602, 0.260598, 0.272213, 0.295981, 0.341296, 0.438204, 0.672342", \
                        "0.273867, 0.278860, 0.290466, 0.314209, 0.359509, 0.455936, 0.690135", \
                        "0.308499, 0.313495, 0.325102, 0.348841, 0.394125, 0.489840, 0.724950", \
                        "0.352159, 0.357156, 0.368770, 0.392492, 0.437754, 0.532384, 0.767394", \
                        "0.381410, 0.386420, 0.398070, 0.421850, 0.467170, 0.561470, 0.796080");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.032393, 0.035340, 0.042565, 0.058310, 0.094325, 0.200370, 0.480922", \
                        "0.032388, 0.035334, 0.042561, 0.058301, 0.094310, 0.200365, 0.480643", \
                        "0.032381, 0.035327, 0.042553, 0.058296, 0.094332, 0.200232, 0.480686", \
                        "0.032374, 0.035320, 0.042548, 0.058288, 0.094307, 0.200235, 0.480800", \
                        "0.032414, 0.035356, 0.042582, 0.058311, 0.094315, 0.200268, 0.480574", \
                        "0.032483, 0.035421, 0.042642, 0.058366, 0.094338, 0.200423, 0.480850", \
                        "0.032940, 0.035900, 0.043090, 0.058790, 0.094670, 0.200460, 0.481060");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!CIN) | (A&CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.096938, 0.102527, 0.115776, 0.146283, 0.222091, 0.430736, 1.025907", \
                        "0.100310, 0.105899, 0.119152, 0.149676, 0.225523, 0.434021, 1.029491", \
                        "0.108308, 0.113896, 0.127150, 0.157673, 0.233546, 0.442643, 1.037613", \
                        "0.126845, 0.132402, 0.145593, 0.176019, 0.251837, 0.460898, 1.055698", \
                        "0.159198, 0.165077, 0.178803, 0.209800, 0.285994, 0.495116, 1.090571", \
                        "0.194566, 0.201394, 0.216897, 0.249711, 0.326534, 0.535964, 1.131414", \
                        "0.207340, 0.215360, 0.234210, 0.272600, 0.352470, 0.561380, 1.156890");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025168, 0.029906, 0.042458, 0.076924, 0.178389, 0.477917, 1.340101", \
                        "0.025176, 0.029914, 0.042462, 0.076939, 0.178405, 0.477923, 1.340020", \
                        "0.025154, 0.029893, 0.042443, 0.076930, 0.178389, 0.477901, 1.339913", \
                        "0.025097, 0.029827, 0.042380, 0.076880, 0.178393, 0.477907, 1.340086", \
                        "0.027801, 0.032447, 0.044677, 0.078565, 0.179087, 0.478007, 1.340100", \
                        "0.034782, 0.039650, 0.051487, 0.083197, 0.180903, 0.478930, 1.340250", \
                        "0.045550, 0.051480, 0.065230, 0.095920, 0.186650, 0.479570, 1.341330");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.250752, 0.256774, 0.270816, 0.299532, 0.353009, 0.456687, 0.694822", \
                        "0.254461, 0.260479, 0.274520, 0.303286, 0.356805, 0.460306, 0.697896", \
                        "0.264874, 0.270875, 0.284871, 0.313602, 0.367192, 0.471599, 0.706885", \
                        "0.289489, 0.295485, 0.309470, 0.338174, 0.391759, 0.496243, 0.734207", \
                        "0.346929, 0.352923, 0.366901, 0.395591, 0.449177, 0.553737, 0.792141", \
                        "0.471074, 0.477324, 0.491894, 0.521724, 0.576824, 0.682254, 0.920914", \
                        "0.694300, 0.701280, 0.717720, 0.751580, 0.813550, 0.926590, 1.170790");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045546, 0.048840, 0.057081, 0.075066, 0.113499, 0.210048, 0.488598", \
                        "0.045574, 0.048867, 0.057109, 0.075095, 0.113529, 0.210132, 0.488194", \
                        "0.045623, 0.048915, 0.057156, 0.075148, 0.113597, 0.210180, 0.488535", \
                        "0.045679, 0.048970, 0.057213, 0.075211, 0.113663, 0.210194, 0.488341", \
                        "0.045617, 0.048908, 0.057162, 0.075187, 0.113695, 0.210365, 0.488613", \
                        "0.050510, 0.053720, 0.061860, 0.079720, 0.117120, 0.211930, 0.489310", \
                        "0.065210, 0.068470, 0.076930, 0.095860, 0.133990, 0.226070, 0.498010");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&CIN) | (A&!CIN)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.336126, 0.341710, 0.354566, 0.383947, 0.459191, 0.668279, 1.264237", \
                        "0.340550, 0.346133, 0.358995, 0.388393, 0.463410, 0.672396, 1.268371", \
                        "0.350937, 0.356523, 0.369387, 0.398786, 0.473840, 0.683473, 1.277303", \
                        "0.373534, 0.379122, 0.391993, 0.421480, 0.497176, 0.706631, 1.302688", \
                        "0.434656, 0.440535, 0.454053, 0.484468, 0.560177, 0.769711, 1.365861", \
                        "0.581034, 0.586994, 0.600644, 0.631154, 0.706864, 0.916424, 1.512574", \
                        "0.836930, 0.843410, 0.858020, 0.889300, 0.965110, 1.174460, 1.770370");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.026734, 0.030870, 0.042067, 0.075098, 0.177608, 0.477022, 1.339084", \
                        "0.026737, 0.030871, 0.042071, 0.075096, 0.176772, 0.477016, 1.339136", \
                        "0.026736, 0.030872, 0.042068, 0.075101, 0.176783, 0.476950, 1.339032", \
                        "0.026739, 0.030875, 0.042071, 0.076943, 0.177620, 0.477010, 1.339014", \
                        "0.028194, 0.032530, 0.044010, 0.076955, 0.177617, 0.477017, 1.339030", \
                        "0.028820, 0.033120, 0.044520, 0.077230, 0.177740, 0.477070, 1.339050", \
                        "0.032590, 0.037100, 0.048160, 0.079550, 0.178500, 0.477260, 1.339080");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.256817, 0.261882, 0.273679, 0.297650, 0.342904, 0.436332, 0.666849", \
                        "0.261012, 0.266082, 0.277877, 0.301866, 0.347198, 0.440222, 0.670262", \
                        "0.268683, 0.273767, 0.285547, 0.309515, 0.354863, 0.448426, 0.677616", \
                        "0.283663, 0.288737, 0.300495, 0.324420, 0.369733, 0.463230, 0.693105", \
                        "0.312949, 0.318026, 0.329795, 0.353726, 0.399034, 0.498259, 0.733547", \
                        "0.353716, 0.358680, 0.370204, 0.394628, 0.444634, 0.544534, 0.779384", \
                        "0.385400, 0.390420, 0.402300, 0.427770, 0.477990, 0.578130, 0.812960");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.033565, 0.036471, 0.043570, 0.058991, 0.094367, 0.189918, 0.475171", \
                        "0.033583, 0.036488, 0.043587, 0.059010, 0.094395, 0.189927, 0.475133", \
                        "0.033585, 0.036488, 0.043588, 0.059008, 0.094399, 0.190130, 0.474856", \
                        "0.033578, 0.036481, 0.043582, 0.059013, 0.094388, 0.189953, 0.480654", \
                        "0.033678, 0.036575, 0.043663, 0.059062, 0.094416, 0.199874, 0.480534", \
                        "0.032606, 0.035490, 0.042581, 0.062911, 0.102815, 0.199980, 0.480390", \
                        "0.032890, 0.036090, 0.044350, 0.063560, 0.103480, 0.200110, 0.480610");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.096432, 0.101994, 0.115189, 0.145613, 0.221319, 0.430010, 1.025077", \
                        "0.100149, 0.105711, 0.118909, 0.149347, 0.225063, 0.433578, 1.028961", \
                        "0.108602, 0.114161, 0.127363, 0.157802, 0.233548, 0.442300, 1.037733", \
                        "0.129086, 0.134606, 0.147726, 0.178048, 0.253716, 0.462559, 1.057328", \
                        "0.164004, 0.169854, 0.183475, 0.214322, 0.290358, 0.499233, 1.094521", \
                        "0.197597, 0.204542, 0.220279, 0.253032, 0.329534, 0.538934, 1.134234", \
                        "0.203830, 0.211910, 0.231110, 0.270100, 0.349670, 0.558150, 1.153640");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.025085, 0.029821, 0.042350, 0.076779, 0.178153, 0.477661, 1.339892", \
                        "0.025094, 0.029831, 0.042362, 0.076784, 0.178139, 0.477618, 1.339723", \
                        "0.025078, 0.029813, 0.042343, 0.076773, 0.178124, 0.477576, 1.339599", \
                        "0.024908, 0.029651, 0.042207, 0.076674, 0.178080, 0.477559, 1.339767", \
                        "0.028407, 0.032901, 0.044865, 0.078605, 0.178875, 0.477589, 1.339749", \
                        "0.036514, 0.041378, 0.052915, 0.083747, 0.181003, 0.478847, 1.339820", \
                        "0.048320, 0.054210, 0.068090, 0.098120, 0.187070, 0.479620, 1.341270");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.238210, 0.244247, 0.258308, 0.287053, 0.340835, 0.444379, 0.682252", \
                        "0.240042, 0.246060, 0.260099, 0.288858, 0.342415, 0.445509, 0.682597", \
                        "0.247180, 0.253173, 0.267148, 0.295838, 0.349404, 0.453682, 0.687776", \
                        "0.269601, 0.275581, 0.289526, 0.318162, 0.371670, 0.476043, 0.713474", \
                        "0.329638, 0.335610, 0.349532, 0.378093, 0.431474, 0.535829, 0.774031", \
                        "0.470224, 0.476454, 0.490964, 0.520464, 0.574694, 0.679324, 0.917354", \
                        "0.708350, 0.715610, 0.732760, 0.768170, 0.831890, 0.943610, 1.186040");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.045470, 0.048761, 0.056990, 0.074931, 0.113295, 0.209778, 0.487737", \
                        "0.045475, 0.048766, 0.056991, 0.074932, 0.113283, 0.209740, 0.488235", \
                        "0.045475, 0.048763, 0.056989, 0.074930, 0.113266, 0.209813, 0.488170", \
                        "0.045427, 0.048715, 0.056941, 0.074884, 0.113252, 0.209824, 0.488259", \
                        "0.045099, 0.048395, 0.056634, 0.074621, 0.113095, 0.209793, 0.488104", \
                        "0.050810, 0.053930, 0.061770, 0.078870, 0.115630, 0.210690, 0.488440", \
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
