/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__fa_2.spice, corner tt_025C_1v80 */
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
        capacitance : 0.0076754;
        rise_capacitance : 0.0077361;
        fall_capacitance : 0.0076147;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0070598;
        rise_capacitance : 0.0072113;
        fall_capacitance : 0.0069082;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("CIN") {
        direction : "input";
        capacitance : 0.0051606;
        rise_capacitance : 0.0051761;
        fall_capacitance : 0.0051451;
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
                values ("0.141364, 0.148452, 0.164936, 0.201555, 0.288684, 0.524603, 1.194067", \
                        "0.146161, 0.153248, 0.169735, 0.206358, 0.293482, 0.529040, 1.197991", \
                        "0.156186, 0.163273, 0.179769, 0.216400, 0.303601, 0.539644, 1.207603", \
                        "0.177776, 0.184863, 0.201359, 0.237961, 0.325136, 0.561197, 1.231078", \
                        "0.224321, 0.231572, 0.248306, 0.285035, 0.372215, 0.608368, 1.277811", \
                        "0.300208, 0.308506, 0.327175, 0.366451, 0.455394, 0.691954, 1.361864", \
                        "0.391860, 0.402540, 0.425980, 0.471620, 0.565250, 0.802810, 1.472990");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.030459, 0.035977, 0.050293, 0.088563, 0.200137, 0.534774, 1.497728", \
                        "0.030463, 0.035982, 0.050298, 0.088568, 0.200131, 0.534786, 1.497620", \
                        "0.030467, 0.035987, 0.050299, 0.088577, 0.200137, 0.534751, 1.497740", \
                        "0.030469, 0.035986, 0.050306, 0.088595, 0.200155, 0.534794, 1.497768", \
                        "0.031661, 0.037124, 0.051225, 0.089109, 0.200317, 0.534779, 1.497661", \
                        "0.037745, 0.043386, 0.057485, 0.094433, 0.203098, 0.535350, 1.497750", \
                        "0.051020, 0.057660, 0.072610, 0.107700, 0.210420, 0.537440, 1.498400");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.301509, 0.310405, 0.330143, 0.368519, 0.439261, 0.580435, 0.912987", \
                        "0.307053, 0.315951, 0.335696, 0.374107, 0.445100, 0.585799, 0.917831", \
                        "0.319952, 0.328842, 0.348587, 0.387001, 0.458040, 0.599438, 0.928587", \
                        "0.347231, 0.356130, 0.375861, 0.414271, 0.485325, 0.626738, 0.959628", \
                        "0.408143, 0.417038, 0.436755, 0.475160, 0.546209, 0.687666, 1.020251", \
                        "0.546394, 0.555404, 0.575274, 0.613804, 0.684974, 0.826584, 1.159324", \
                        "0.806570, 0.817000, 0.840040, 0.884190, 0.962870, 1.111510, 1.447330");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.047297, 0.052413, 0.063892, 0.088087, 0.142094, 0.282882, 0.692610", \
                        "0.047298, 0.052414, 0.063892, 0.088085, 0.142107, 0.282923, 0.692500", \
                        "0.047300, 0.052414, 0.063894, 0.088082, 0.142069, 0.282919, 0.692795", \
                        "0.047298, 0.052412, 0.063890, 0.088083, 0.142086, 0.282886, 0.692616", \
                        "0.047282, 0.052395, 0.063880, 0.088092, 0.142096, 0.282828, 0.692799", \
                        "0.048760, 0.053760, 0.064970, 0.088800, 0.142480, 0.283040, 0.692640", \
                        "0.060640, 0.066230, 0.078580, 0.103600, 0.156670, 0.293310, 0.696410");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.140737, 0.148455, 0.166273, 0.205095, 0.294548, 0.530984, 1.200647", \
                        "0.145852, 0.153569, 0.171392, 0.210224, 0.299653, 0.535793, 1.205011", \
                        "0.156004, 0.163567, 0.181394, 0.220234, 0.309762, 0.546277, 1.214413", \
                        "0.180147, 0.187229, 0.203672, 0.241191, 0.330669, 0.567200, 1.237358", \
                        "0.235282, 0.242501, 0.259058, 0.295482, 0.382208, 0.617808, 1.287151", \
                        "0.317939, 0.326611, 0.345665, 0.384871, 0.473374, 0.709554, 1.379234", \
                        "0.410790, 0.422150, 0.446870, 0.493680, 0.586850, 0.823690, 1.494190");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.033305, 0.039096, 0.053900, 0.092565, 0.203076, 0.535548, 1.498168", \
                        "0.033306, 0.039097, 0.053901, 0.092568, 0.203095, 0.535533, 1.498120", \
                        "0.030827, 0.039085, 0.053896, 0.092573, 0.203087, 0.535562, 1.498053", \
                        "0.030808, 0.036322, 0.050627, 0.092558, 0.203093, 0.535522, 1.498098", \
                        "0.032074, 0.037418, 0.051392, 0.089234, 0.200515, 0.535118, 1.498249", \
                        "0.040901, 0.046250, 0.059544, 0.095293, 0.203608, 0.535880, 1.498290", \
                        "0.056120, 0.062930, 0.077740, 0.110980, 0.211070, 0.538230, 1.499530");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.300160, 0.309058, 0.328808, 0.367223, 0.438205, 0.579926, 0.920269", \
                        "0.304496, 0.313398, 0.333155, 0.371590, 0.442644, 0.584825, 0.924580", \
                        "0.314897, 0.323787, 0.343533, 0.381968, 0.453086, 0.597250, 0.935027", \
                        "0.340845, 0.349737, 0.369464, 0.407883, 0.479010, 0.623382, 0.963738", \
                        "0.405762, 0.414651, 0.434352, 0.472761, 0.543859, 0.685411, 1.019901", \
                        "0.562764, 0.571644, 0.591344, 0.629724, 0.700814, 0.842434, 1.175194", \
                        "0.853870, 0.865070, 0.889770, 0.936590, 1.017380, 1.166450, 1.502220");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.047285, 0.052402, 0.063882, 0.088075, 0.142049, 0.295083, 0.700748", \
                        "0.047285, 0.052400, 0.063881, 0.088074, 0.142034, 0.295039, 0.700657", \
                        "0.047286, 0.052400, 0.063880, 0.088080, 0.142019, 0.295073, 0.700531", \
                        "0.047285, 0.052398, 0.063878, 0.088068, 0.142015, 0.294964, 0.700443", \
                        "0.047266, 0.052379, 0.063864, 0.088073, 0.142041, 0.282726, 0.700706", \
                        "0.048150, 0.053120, 0.064410, 0.088480, 0.142250, 0.282930, 0.692740", \
                        "0.067690, 0.073500, 0.086240, 0.110790, 0.160770, 0.294730, 0.696580");
            }
        }
        timing () {
            related_pin : "CIN";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.133593, 0.141399, 0.159329, 0.198225, 0.287583, 0.523973, 1.193777", \
                        "0.138237, 0.146044, 0.163979, 0.202892, 0.292357, 0.528445, 1.198301", \
                        "0.148814, 0.156622, 0.174562, 0.213477, 0.302978, 0.539228, 1.208403", \
                        "0.173264, 0.181065, 0.198991, 0.237844, 0.327287, 0.563759, 1.233348", \
                        "0.227320, 0.235359, 0.253588, 0.292580, 0.382019, 0.618615, 1.288401", \
                        "0.305865, 0.314680, 0.336087, 0.378702, 0.470594, 0.708004, 1.377924", \
                        "0.390720, 0.402240, 0.428180, 0.480560, 0.579250, 0.818160, 1.488830");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.033987, 0.039650, 0.054258, 0.092736, 0.203136, 0.535532, 1.498130", \
                        "0.033992, 0.039655, 0.054263, 0.092739, 0.203126, 0.535546, 1.498041", \
                        "0.033998, 0.039661, 0.054269, 0.092749, 0.203140, 0.535512, 1.498136", \
                        "0.033980, 0.039644, 0.054260, 0.092774, 0.203138, 0.535527, 1.498129", \
                        "0.036329, 0.041746, 0.055854, 0.093639, 0.203416, 0.535535, 1.498048", \
                        "0.041273, 0.052992, 0.066398, 0.101693, 0.207750, 0.536660, 1.498040", \
                        "0.056950, 0.063940, 0.088490, 0.122120, 0.218600, 0.540030, 1.499210");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.274155, 0.282874, 0.302325, 0.340395, 0.413506, 0.564757, 0.905403", \
                        "0.278859, 0.287583, 0.307035, 0.345130, 0.418104, 0.568955, 0.908679", \
                        "0.290076, 0.298795, 0.318241, 0.356337, 0.429134, 0.580450, 0.918121", \
                        "0.317374, 0.326093, 0.345531, 0.383607, 0.456400, 0.607902, 0.947658", \
                        "0.383774, 0.392489, 0.411907, 0.449957, 0.523158, 0.674758, 1.015191", \
                        "0.541204, 0.550024, 0.569504, 0.607564, 0.681194, 0.833064, 1.173794", \
                        "0.823740, 0.834870, 0.859550, 0.906540, 0.987740, 1.150590, 1.496150");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.045643, 0.050727, 0.062180, 0.086341, 0.155025, 0.296652, 0.700873", \
                        "0.045644, 0.050727, 0.062180, 0.086343, 0.155054, 0.296657, 0.701052", \
                        "0.045646, 0.050729, 0.062183, 0.086337, 0.155049, 0.296640, 0.701089", \
                        "0.045645, 0.050728, 0.062181, 0.086341, 0.155075, 0.296656, 0.701137", \
                        "0.045614, 0.050697, 0.062157, 0.086356, 0.155111, 0.296696, 0.701198", \
                        "0.047450, 0.052310, 0.063380, 0.087140, 0.156050, 0.297080, 0.701200", \
                        "0.067020, 0.072890, 0.085830, 0.110660, 0.160920, 0.313820, 0.707020");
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
                values ("0.160159, 0.167689, 0.185085, 0.223138, 0.311487, 0.545695, 1.208797", \
                        "0.164279, 0.171813, 0.189214, 0.227286, 0.315790, 0.549497, 1.212111", \
                        "0.172488, 0.180019, 0.197423, 0.235502, 0.324022, 0.558509, 1.219343", \
                        "0.189557, 0.197084, 0.214481, 0.252539, 0.341013, 0.575493, 1.238898", \
                        "0.226436, 0.234066, 0.251632, 0.289719, 0.378165, 0.612651, 1.275621", \
                        "0.288508, 0.296781, 0.315602, 0.355609, 0.445684, 0.680764, 1.343954", \
                        "0.366730, 0.376650, 0.398720, 0.443160, 0.536940, 0.773160, 1.436830");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035592, 0.041270, 0.055985, 0.094871, 0.206264, 0.537321, 1.497886", \
                        "0.035603, 0.041282, 0.055997, 0.094878, 0.206277, 0.537319, 1.497963", \
                        "0.035607, 0.041286, 0.056001, 0.094889, 0.206279, 0.537345, 1.497842", \
                        "0.035551, 0.041232, 0.055950, 0.094867, 0.206264, 0.537334, 1.497821", \
                        "0.036424, 0.042046, 0.056564, 0.095100, 0.206269, 0.537344, 1.497814", \
                        "0.040630, 0.046413, 0.061063, 0.099273, 0.208951, 0.538040, 1.497880", \
                        "0.051720, 0.057910, 0.072630, 0.109330, 0.214980, 0.540130, 1.498630");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.386378, 0.395355, 0.415562, 0.455265, 0.528450, 0.671886, 1.001257", \
                        "0.391263, 0.400245, 0.420469, 0.460225, 0.533716, 0.676663, 1.005281", \
                        "0.403625, 0.412590, 0.432777, 0.472512, 0.546058, 0.689950, 1.015703", \
                        "0.430052, 0.438998, 0.459167, 0.498853, 0.572379, 0.716258, 1.046478", \
                        "0.485175, 0.494127, 0.514271, 0.553938, 0.627443, 0.771341, 1.101171", \
                        "0.604104, 0.613014, 0.633064, 0.672574, 0.745944, 0.889824, 1.219634", \
                        "0.832320, 0.842110, 0.864130, 0.907210, 0.985640, 1.134840, 1.467470");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.060989, 0.065675, 0.076591, 0.100129, 0.153199, 0.287437, 0.675299", \
                        "0.060999, 0.065685, 0.076599, 0.100135, 0.153203, 0.287451, 0.675493", \
                        "0.061004, 0.065688, 0.076602, 0.100139, 0.153213, 0.287449, 0.675773", \
                        "0.060998, 0.065682, 0.076596, 0.100136, 0.153217, 0.287370, 0.675607", \
                        "0.060936, 0.065620, 0.076539, 0.100091, 0.153189, 0.287436, 0.675750", \
                        "0.060670, 0.065340, 0.076240, 0.099830, 0.152980, 0.287340, 0.675410", \
                        "0.070820, 0.075690, 0.086980, 0.110980, 0.163840, 0.296010, 0.679410");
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
                values ("0.490979, 0.497974, 0.514137, 0.549902, 0.635735, 0.869363, 1.532977", \
                        "0.496507, 0.503506, 0.519674, 0.555461, 0.641502, 0.874698, 1.537721", \
                        "0.509825, 0.516831, 0.533003, 0.568797, 0.654916, 0.888624, 1.549593", \
                        "0.538778, 0.545796, 0.561961, 0.597760, 0.683912, 0.917918, 1.581288", \
                        "0.600630, 0.607642, 0.623801, 0.659609, 0.745771, 0.979781, 1.643431", \
                        "0.738644, 0.745654, 0.761824, 0.797644, 0.883814, 1.117844, 1.781634", \
                        "1.013840, 1.021040, 1.037740, 1.075370, 1.162880, 1.397200, 2.060650");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.033904, 0.038953, 0.052519, 0.090240, 0.202190, 0.535128, 1.496281", \
                        "0.033906, 0.038954, 0.052521, 0.090242, 0.202196, 0.535112, 1.496197", \
                        "0.033908, 0.038957, 0.052519, 0.090242, 0.202198, 0.535154, 1.496241", \
                        "0.033911, 0.038959, 0.052525, 0.090246, 0.202193, 0.535145, 1.496200", \
                        "0.033918, 0.038968, 0.052531, 0.090247, 0.202214, 0.535160, 1.496320", \
                        "0.033980, 0.039020, 0.052570, 0.090270, 0.202210, 0.535180, 1.496180", \
                        "0.035570, 0.040510, 0.057430, 0.094050, 0.204180, 0.535450, 1.496020");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.366081, 0.373265, 0.389448, 0.421704, 0.483401, 0.619595, 0.943809", \
                        "0.370828, 0.378012, 0.394193, 0.426445, 0.488135, 0.623664, 0.947439", \
                        "0.380751, 0.387941, 0.404125, 0.436377, 0.498134, 0.633430, 0.956083", \
                        "0.402126, 0.409316, 0.425507, 0.457746, 0.519482, 0.654299, 0.978508", \
                        "0.448980, 0.456171, 0.472354, 0.504576, 0.566292, 0.700253, 1.024451", \
                        "0.532904, 0.540104, 0.556284, 0.588554, 0.650324, 0.782664, 1.106824", \
                        "0.646470, 0.653680, 0.669910, 0.702160, 0.763890, 0.894390, 1.218690");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.043133, 0.047121, 0.056474, 0.077353, 0.127181, 0.274178, 0.665399", \
                        "0.043131, 0.047118, 0.056472, 0.077346, 0.127156, 0.274191, 0.665353", \
                        "0.043128, 0.047114, 0.056468, 0.077343, 0.127183, 0.274160, 0.665172", \
                        "0.043125, 0.047109, 0.056465, 0.077342, 0.127190, 0.274071, 0.665244", \
                        "0.043123, 0.047109, 0.056465, 0.077352, 0.127195, 0.274165, 0.665337", \
                        "0.043190, 0.047180, 0.056560, 0.077480, 0.127320, 0.274270, 0.665020", \
                        "0.043530, 0.047510, 0.056840, 0.077670, 0.127350, 0.274420, 0.665500");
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
                values ("0.153934, 0.161432, 0.178782, 0.216808, 0.305277, 0.539771, 1.203107", \
                        "0.157926, 0.165425, 0.182776, 0.220809, 0.309355, 0.543493, 1.206521", \
                        "0.166869, 0.174368, 0.191721, 0.229762, 0.318326, 0.552915, 1.215023", \
                        "0.187716, 0.195210, 0.212558, 0.250569, 0.339081, 0.573767, 1.237278", \
                        "0.234344, 0.241969, 0.259415, 0.297388, 0.385819, 0.620536, 1.283931", \
                        "0.311165, 0.319530, 0.338428, 0.378327, 0.468244, 0.703634, 1.367414", \
                        "0.404010, 0.414370, 0.437280, 0.482270, 0.575580, 0.811440, 1.476000");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035399, 0.041084, 0.055812, 0.094737, 0.206273, 0.537635, 1.498474", \
                        "0.035409, 0.041094, 0.055822, 0.094750, 0.206284, 0.537643, 1.498459", \
                        "0.035412, 0.041098, 0.055826, 0.094753, 0.206282, 0.537602, 1.498305", \
                        "0.035339, 0.041026, 0.055762, 0.094727, 0.206290, 0.537650, 1.498363", \
                        "0.036326, 0.041902, 0.056367, 0.094915, 0.206300, 0.537592, 1.498426", \
                        "0.042003, 0.047581, 0.061817, 0.099428, 0.209056, 0.538510, 1.498610", \
                        "0.055470, 0.061710, 0.076030, 0.111050, 0.214900, 0.540390, 1.499850");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.372385, 0.381395, 0.401654, 0.441467, 0.514977, 0.658634, 0.988547", \
                        "0.375926, 0.384937, 0.405217, 0.445083, 0.518783, 0.662027, 0.991121", \
                        "0.386969, 0.395961, 0.416205, 0.456069, 0.529869, 0.673900, 1.000773", \
                        "0.413010, 0.421994, 0.442218, 0.482041, 0.555832, 0.700162, 1.030218", \
                        "0.472757, 0.481745, 0.501967, 0.541793, 0.615594, 0.759991, 1.090181", \
                        "0.610364, 0.619314, 0.639444, 0.679164, 0.752894, 0.897364, 1.227904", \
                        "0.878070, 0.888120, 0.910730, 0.954780, 1.034340, 1.184680, 1.518710");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.061151, 0.065851, 0.076795, 0.100382, 0.153514, 0.287873, 0.676442", \
                        "0.061176, 0.065875, 0.076822, 0.100407, 0.153536, 0.287893, 0.676559", \
                        "0.061217, 0.065918, 0.076866, 0.100456, 0.153556, 0.288024, 0.676401", \
                        "0.061278, 0.065978, 0.076930, 0.100523, 0.153669, 0.288062, 0.676595", \
                        "0.061308, 0.066011, 0.076969, 0.100580, 0.153748, 0.288195, 0.676460", \
                        "0.061140, 0.065840, 0.076830, 0.100510, 0.153740, 0.288270, 0.676540", \
                        "0.074440, 0.079290, 0.090620, 0.114450, 0.166640, 0.298480, 0.681240");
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
                values ("0.487628, 0.494709, 0.510908, 0.546584, 0.632482, 0.866487, 1.530627", \
                        "0.492758, 0.499844, 0.516046, 0.551740, 0.637717, 0.871359, 1.535021", \
                        "0.504711, 0.511793, 0.528000, 0.563704, 0.649750, 0.883852, 1.545403", \
                        "0.530615, 0.537703, 0.553909, 0.589616, 0.675688, 0.910018, 1.574288", \
                        "0.588361, 0.595919, 0.613078, 0.650249, 0.737524, 0.971701, 1.634771", \
                        "0.745244, 0.752804, 0.769984, 0.807164, 0.894444, 1.128644, 1.792164", \
                        "1.066570, 1.074440, 1.092100, 1.129740, 1.217200, 1.451460, 2.114920");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.034780, 0.039675, 0.052891, 0.090190, 0.202185, 0.535433, 1.496385", \
                        "0.034782, 0.039678, 0.052893, 0.090200, 0.202188, 0.535435, 1.496292", \
                        "0.034781, 0.039680, 0.052896, 0.090198, 0.202184, 0.535453, 1.496423", \
                        "0.034780, 0.039679, 0.052895, 0.090205, 0.202198, 0.535436, 1.496410", \
                        "0.037058, 0.042098, 0.055516, 0.092796, 0.203600, 0.535240, 1.495990", \
                        "0.037100, 0.042140, 0.055570, 0.092830, 0.203640, 0.535230, 1.496020", \
                        "0.039520, 0.044450, 0.057530, 0.094110, 0.204180, 0.535480, 1.496090");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.384547, 0.391811, 0.408176, 0.440643, 0.502465, 0.631175, 0.949954", \
                        "0.389998, 0.397260, 0.413630, 0.446109, 0.507913, 0.636299, 0.954459", \
                        "0.399873, 0.407138, 0.423515, 0.455990, 0.517892, 0.646657, 0.963323", \
                        "0.419472, 0.426738, 0.443108, 0.475549, 0.537419, 0.666102, 0.984888", \
                        "0.461136, 0.468412, 0.484745, 0.517171, 0.579008, 0.711794, 1.035581", \
                        "0.539784, 0.547014, 0.563304, 0.597584, 0.666914, 0.804474, 1.128644", \
                        "0.655980, 0.663400, 0.680530, 0.716340, 0.785840, 0.923470, 1.247480");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.044462, 0.048399, 0.057633, 0.078214, 0.127527, 0.260906, 0.659238", \
                        "0.044483, 0.048422, 0.057657, 0.078248, 0.127530, 0.260945, 0.659310", \
                        "0.044493, 0.048431, 0.057666, 0.078251, 0.127582, 0.260907, 0.659121", \
                        "0.044494, 0.048431, 0.057665, 0.078258, 0.127553, 0.261020, 0.658983", \
                        "0.044496, 0.048431, 0.057665, 0.078269, 0.127563, 0.273582, 0.665309", \
                        "0.044160, 0.048120, 0.057420, 0.085750, 0.140080, 0.273650, 0.665410", \
                        "0.044090, 0.048700, 0.060110, 0.086160, 0.140510, 0.273750, 0.664950");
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
                values ("0.152420, 0.159883, 0.177162, 0.215068, 0.303350, 0.537738, 1.200867", \
                        "0.156848, 0.164308, 0.181586, 0.219506, 0.307865, 0.541928, 1.205061", \
                        "0.166582, 0.174043, 0.191323, 0.229250, 0.317652, 0.551913, 1.214273", \
                        "0.189118, 0.196570, 0.213845, 0.251751, 0.340107, 0.574530, 1.237528", \
                        "0.241777, 0.249256, 0.266472, 0.304209, 0.392389, 0.626855, 1.289871", \
                        "0.322095, 0.330536, 0.349373, 0.388933, 0.478534, 0.713734, 1.377034", \
                        "0.410180, 0.420910, 0.444580, 0.490060, 0.582710, 0.818170, 1.482870");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035235, 0.040914, 0.055625, 0.094514, 0.206004, 0.537308, 1.498148", \
                        "0.035243, 0.040922, 0.055628, 0.094509, 0.205953, 0.537238, 1.497955", \
                        "0.035251, 0.040929, 0.055635, 0.094515, 0.205960, 0.537201, 1.497766", \
                        "0.035191, 0.040871, 0.055581, 0.094476, 0.205960, 0.537218, 1.497828", \
                        "0.035961, 0.041502, 0.055937, 0.094521, 0.205892, 0.537181, 1.497910", \
                        "0.043829, 0.049078, 0.062591, 0.099482, 0.208998, 0.538170, 1.497920", \
                        "0.059510, 0.065770, 0.079810, 0.113060, 0.214900, 0.540500, 1.499740");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.355529, 0.364536, 0.384793, 0.424586, 0.498235, 0.642095, 0.971666", \
                        "0.358028, 0.367031, 0.387290, 0.427118, 0.500784, 0.643846, 0.972611", \
                        "0.365504, 0.374471, 0.394669, 0.434452, 0.508149, 0.652054, 0.977443", \
                        "0.387566, 0.396522, 0.416678, 0.456379, 0.530033, 0.674106, 1.003178", \
                        "0.447305, 0.456255, 0.476390, 0.516054, 0.589648, 0.733730, 1.063301", \
                        "0.596604, 0.605444, 0.625374, 0.664754, 0.738064, 0.882024, 1.211914", \
                        "0.893130, 0.903570, 0.927030, 0.972110, 1.050930, 1.199270, 1.531690");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.060978, 0.065665, 0.076584, 0.100116, 0.153129, 0.287386, 0.675650", \
                        "0.060981, 0.065667, 0.076583, 0.100111, 0.153125, 0.287381, 0.675285", \
                        "0.060989, 0.065675, 0.076589, 0.100113, 0.153127, 0.287306, 0.675708", \
                        "0.060980, 0.065665, 0.076578, 0.100104, 0.153121, 0.287284, 0.675681", \
                        "0.060884, 0.065570, 0.076485, 0.100023, 0.153068, 0.287357, 0.675689", \
                        "0.059890, 0.064620, 0.075680, 0.099470, 0.152760, 0.287180, 0.675570", \
                        "0.079620, 0.084500, 0.095610, 0.117770, 0.166150, 0.296230, 0.679140");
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
                values ("0.470645, 0.477767, 0.494023, 0.529739, 0.615686, 0.849655, 1.513677", \
                        "0.475141, 0.482263, 0.498522, 0.534252, 0.620248, 0.853801, 1.516701", \
                        "0.486155, 0.493276, 0.509534, 0.545272, 0.631310, 0.865341, 1.526203", \
                        "0.513465, 0.520585, 0.536835, 0.572581, 0.658643, 0.892858, 1.555758", \
                        "0.580061, 0.587185, 0.603443, 0.639190, 0.725261, 0.959551, 1.623291", \
                        "0.737204, 0.744344, 0.760624, 0.796394, 0.882474, 1.116804, 1.780804", \
                        "1.045480, 1.053010, 1.069890, 1.106250, 1.192720, 1.427630, 2.091690");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035092, 0.039968, 0.053124, 0.090331, 0.202234, 0.535458, 1.496411", \
                        "0.035093, 0.039970, 0.053124, 0.090338, 0.202241, 0.535455, 1.496464", \
                        "0.035094, 0.039970, 0.053125, 0.090339, 0.202228, 0.535410, 1.496388", \
                        "0.035092, 0.039970, 0.053126, 0.090342, 0.202232, 0.535412, 1.496410", \
                        "0.035115, 0.039989, 0.053150, 0.090360, 0.202254, 0.535452, 1.496290", \
                        "0.035280, 0.040130, 0.053270, 0.090440, 0.202280, 0.535460, 1.496290", \
                        "0.038040, 0.042770, 0.055580, 0.091980, 0.203310, 0.536320, 1.496510");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.378125, 0.385393, 0.401768, 0.434235, 0.495958, 0.624634, 0.943559", \
                        "0.382808, 0.390073, 0.406451, 0.438930, 0.500747, 0.629067, 0.947883", \
                        "0.393205, 0.400472, 0.416849, 0.449313, 0.511169, 0.639613, 0.957433", \
                        "0.416143, 0.423407, 0.439775, 0.472206, 0.534041, 0.662620, 0.980648", \
                        "0.466931, 0.474202, 0.490535, 0.522958, 0.584781, 0.713399, 1.031771", \
                        "0.553764, 0.561064, 0.577484, 0.610024, 0.671974, 0.800684, 1.119064", \
                        "0.659220, 0.666330, 0.682370, 0.714460, 0.776100, 0.905160, 1.225480");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.044523, 0.048460, 0.057693, 0.078282, 0.127593, 0.261004, 0.659349", \
                        "0.044521, 0.048458, 0.057691, 0.078281, 0.127609, 0.260979, 0.659277", \
                        "0.044518, 0.048455, 0.057687, 0.078276, 0.127583, 0.261032, 0.659104", \
                        "0.044515, 0.048450, 0.057683, 0.078274, 0.127590, 0.261044, 0.659154", \
                        "0.044521, 0.048455, 0.057690, 0.078283, 0.127596, 0.261047, 0.659416", \
                        "0.044500, 0.048530, 0.057930, 0.078630, 0.127900, 0.261110, 0.659400", \
                        "0.042960, 0.046970, 0.056460, 0.077530, 0.127630, 0.262100, 0.662510");
            }
        }
    }
}
