/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__fa_2.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__fa_2") {
    /* left out: B-COUT-positive_unate: needs 13 added index points, more than the 12 allowed; rise_transition at slew 58.98 ps, load 0.846 fF is 0.677 of the bound in round 2 */
    /* left out: CIN-COUT-positive_unate: needs 18 added index points, more than the 12 allowed; rise_transition at slew 475.78 ps, load 0.846 fF is 1.358 of the bound in round 2 */
    /* left out: A-SUM-negative_unate: fall_transition at slew 28.40 ps, load 40.665 fF is 0.973 of the bound after 3 rounds of midpoints */
    /* left out: B-SUM-negative_unate: needs 14 added index points, more than the 12 allowed; fall_transition at slew 528.13 ps, load 15.190 fF is 1.061 of the bound in round 2 */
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
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0070598;
        rise_capacitance : 0.0072113;
        fall_capacitance : 0.0069082;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("CIN") {
        direction : "input";
        capacitance : 0.0051606;
        rise_capacitance : 0.0051761;
        fall_capacitance : 0.0051451;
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
                values ("0.141364, 0.148452, 0.164936, 0.201555, 0.288684, 0.524603, 1.194067", \
                        "0.146161, 0.153248, 0.169735, 0.206358, 0.293482, 0.529040, 1.197991", \
                        "0.156186, 0.163273, 0.179769, 0.216400, 0.303601, 0.539644, 1.207603", \
                        "0.177776, 0.184863, 0.201359, 0.237961, 0.325136, 0.561197, 1.231078", \
                        "0.224321, 0.231572, 0.248306, 0.285035, 0.372215, 0.608368, 1.277811", \
                        "0.300208, 0.308506, 0.327175, 0.366451, 0.455394, 0.691954, 1.361864", \
                        "0.345829, 0.355149, 0.375739, 0.417439, 0.508149, 0.745129, 1.415139", \
                        "0.391860, 0.402540, 0.425980, 0.471620, 0.565250, 0.802810, 1.472990");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.030459, 0.035977, 0.050293, 0.088563, 0.200137, 0.534774, 1.497728", \
                        "0.030463, 0.035982, 0.050298, 0.088568, 0.200131, 0.534786, 1.497620", \
                        "0.030467, 0.035987, 0.050299, 0.088577, 0.200137, 0.534751, 1.497740", \
                        "0.030469, 0.035986, 0.050306, 0.088595, 0.200155, 0.534794, 1.497768", \
                        "0.031661, 0.037124, 0.051225, 0.089109, 0.200317, 0.534779, 1.497661", \
                        "0.037745, 0.043386, 0.057485, 0.094433, 0.203098, 0.535350, 1.497750", \
                        "0.043440, 0.049390, 0.063560, 0.099550, 0.205870, 0.536140, 1.497930", \
                        "0.051020, 0.057660, 0.072610, 0.107700, 0.210420, 0.537440, 1.498400");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.301509, 0.310405, 0.330143, 0.368519, 0.439261, 0.580435, 0.912987", \
                        "0.307053, 0.315951, 0.335696, 0.374107, 0.445100, 0.585799, 0.917831", \
                        "0.319952, 0.328842, 0.348587, 0.387001, 0.458040, 0.599438, 0.928587", \
                        "0.347231, 0.356130, 0.375861, 0.414271, 0.485325, 0.626738, 0.959628", \
                        "0.408143, 0.417038, 0.436755, 0.475160, 0.546209, 0.687666, 1.020251", \
                        "0.546394, 0.555404, 0.575274, 0.613804, 0.684974, 0.826584, 1.159324", \
                        "0.658479, 0.668089, 0.689309, 0.730149, 0.804039, 0.947399, 1.280539", \
                        "0.806570, 0.817000, 0.840040, 0.884190, 0.962870, 1.111510, 1.447330");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014327, 0.0041054, 0.0117636, 0.0337079, 0.0965879, 0.2767662");
                values ("0.047297, 0.052413, 0.063892, 0.088087, 0.142094, 0.282882, 0.692610", \
                        "0.047298, 0.052414, 0.063892, 0.088085, 0.142107, 0.282923, 0.692500", \
                        "0.047300, 0.052414, 0.063894, 0.088082, 0.142069, 0.282919, 0.692795", \
                        "0.047298, 0.052412, 0.063890, 0.088083, 0.142086, 0.282886, 0.692616", \
                        "0.047282, 0.052395, 0.063880, 0.088092, 0.142096, 0.282828, 0.692799", \
                        "0.048760, 0.053760, 0.064970, 0.088800, 0.142480, 0.283040, 0.692640", \
                        "0.053610, 0.058870, 0.070550, 0.094610, 0.147310, 0.285400, 0.693330", \
                        "0.060640, 0.066230, 0.078580, 0.103600, 0.156670, 0.293310, 0.696410");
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
                values ("0.160159, 0.167689, 0.185085, 0.223138, 0.311487, 0.545695, 1.208797", \
                        "0.164279, 0.171813, 0.189214, 0.227286, 0.315790, 0.549497, 1.212111", \
                        "0.172488, 0.180019, 0.197423, 0.235502, 0.324022, 0.558509, 1.219343", \
                        "0.189557, 0.197084, 0.214481, 0.252539, 0.341013, 0.575493, 1.238898", \
                        "0.226436, 0.234066, 0.251632, 0.289719, 0.378165, 0.612651, 1.275621", \
                        "0.288508, 0.296781, 0.315602, 0.355609, 0.445684, 0.680764, 1.343954", \
                        "0.327619, 0.336519, 0.356539, 0.398199, 0.489689, 0.725299, 1.388719", \
                        "0.366730, 0.376650, 0.398720, 0.443160, 0.536940, 0.773160, 1.436830");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035592, 0.041270, 0.055985, 0.094871, 0.206264, 0.537321, 1.497886", \
                        "0.035603, 0.041282, 0.055997, 0.094878, 0.206277, 0.537319, 1.497963", \
                        "0.035607, 0.041286, 0.056001, 0.094889, 0.206279, 0.537345, 1.497842", \
                        "0.035551, 0.041232, 0.055950, 0.094867, 0.206264, 0.537334, 1.497821", \
                        "0.036424, 0.042046, 0.056564, 0.095100, 0.206269, 0.537344, 1.497814", \
                        "0.040630, 0.046413, 0.061063, 0.099273, 0.208951, 0.538040, 1.497880", \
                        "0.044970, 0.050790, 0.065430, 0.103050, 0.211200, 0.538920, 1.498190", \
                        "0.051720, 0.057910, 0.072630, 0.109330, 0.214980, 0.540130, 1.498630");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.386378, 0.395355, 0.415562, 0.455265, 0.528450, 0.671886, 1.001257", \
                        "0.391263, 0.400245, 0.420469, 0.460225, 0.533716, 0.676663, 1.005281", \
                        "0.403625, 0.412590, 0.432777, 0.472512, 0.546058, 0.689950, 1.015703", \
                        "0.430052, 0.438998, 0.459167, 0.498853, 0.572379, 0.716258, 1.046478", \
                        "0.485175, 0.494127, 0.514271, 0.553938, 0.627443, 0.771341, 1.101171", \
                        "0.604104, 0.613014, 0.633064, 0.672574, 0.745944, 0.889824, 1.219634", \
                        "0.702069, 0.711369, 0.732249, 0.773139, 0.848159, 0.992959, 1.322829", \
                        "0.832320, 0.842110, 0.864130, 0.907210, 0.985640, 1.134840, 1.467470");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.060989, 0.065675, 0.076591, 0.100129, 0.153199, 0.287437, 0.675299", \
                        "0.060999, 0.065685, 0.076599, 0.100135, 0.153203, 0.287451, 0.675493", \
                        "0.061004, 0.065688, 0.076602, 0.100139, 0.153213, 0.287449, 0.675773", \
                        "0.060998, 0.065682, 0.076596, 0.100136, 0.153217, 0.287370, 0.675607", \
                        "0.060936, 0.065620, 0.076539, 0.100091, 0.153189, 0.287436, 0.675750", \
                        "0.060670, 0.065340, 0.076240, 0.099830, 0.152980, 0.287340, 0.675410", \
                        "0.065080, 0.069770, 0.080670, 0.104070, 0.156240, 0.288770, 0.675580", \
                        "0.070820, 0.075690, 0.086980, 0.110980, 0.163840, 0.296010, 0.679410");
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
                values ("0.153934, 0.161432, 0.178782, 0.216808, 0.305277, 0.539771, 1.203107", \
                        "0.157926, 0.165425, 0.182776, 0.220809, 0.309355, 0.543493, 1.206521", \
                        "0.166869, 0.174368, 0.191721, 0.229762, 0.318326, 0.552915, 1.215023", \
                        "0.187716, 0.195210, 0.212558, 0.250569, 0.339081, 0.573767, 1.237278", \
                        "0.234344, 0.241969, 0.259415, 0.297388, 0.385819, 0.620536, 1.283931", \
                        "0.311165, 0.319530, 0.338428, 0.378327, 0.468244, 0.703634, 1.367414", \
                        "0.357309, 0.366519, 0.386959, 0.428719, 0.519839, 0.755579, 1.419699", \
                        "0.404010, 0.414370, 0.437280, 0.482270, 0.575580, 0.811440, 1.476000");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035399, 0.041084, 0.055812, 0.094737, 0.206273, 0.537635, 1.498474", \
                        "0.035409, 0.041094, 0.055822, 0.094750, 0.206284, 0.537643, 1.498459", \
                        "0.035412, 0.041098, 0.055826, 0.094753, 0.206282, 0.537602, 1.498305", \
                        "0.035339, 0.041026, 0.055762, 0.094727, 0.206290, 0.537650, 1.498363", \
                        "0.036326, 0.041902, 0.056367, 0.094915, 0.206300, 0.537592, 1.498426", \
                        "0.042003, 0.047581, 0.061817, 0.099428, 0.209056, 0.538510, 1.498610", \
                        "0.047790, 0.053450, 0.067430, 0.103790, 0.211090, 0.539500, 1.498920", \
                        "0.055470, 0.061710, 0.076030, 0.111050, 0.214900, 0.540390, 1.499850");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.372385, 0.381395, 0.401654, 0.441467, 0.514977, 0.658634, 0.988547", \
                        "0.375926, 0.384937, 0.405217, 0.445083, 0.518783, 0.662027, 0.991121", \
                        "0.386969, 0.395961, 0.416205, 0.456069, 0.529869, 0.673900, 1.000773", \
                        "0.413010, 0.421994, 0.442218, 0.482041, 0.555832, 0.700162, 1.030218", \
                        "0.472757, 0.481745, 0.501967, 0.541793, 0.615594, 0.759991, 1.090181", \
                        "0.610364, 0.619314, 0.639444, 0.679164, 0.752894, 0.897364, 1.227904", \
                        "0.725469, 0.734889, 0.756069, 0.797469, 0.873099, 1.018599, 1.349419", \
                        "0.878070, 0.888120, 0.910730, 0.954780, 1.034340, 1.184680, 1.518710");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.061151, 0.065851, 0.076795, 0.100382, 0.153514, 0.287873, 0.676442", \
                        "0.061176, 0.065875, 0.076822, 0.100407, 0.153536, 0.287893, 0.676559", \
                        "0.061217, 0.065918, 0.076866, 0.100456, 0.153556, 0.288024, 0.676401", \
                        "0.061278, 0.065978, 0.076930, 0.100523, 0.153669, 0.288062, 0.676595", \
                        "0.061308, 0.066011, 0.076969, 0.100580, 0.153748, 0.288195, 0.676460", \
                        "0.061140, 0.065840, 0.076830, 0.100510, 0.153740, 0.288270, 0.676540", \
                        "0.066840, 0.071530, 0.082470, 0.105840, 0.157600, 0.290150, 0.677430", \
                        "0.074440, 0.079290, 0.090620, 0.114450, 0.166640, 0.298480, 0.681240");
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
                values ("0.152420, 0.159883, 0.177162, 0.215068, 0.303350, 0.537738, 1.200867", \
                        "0.156848, 0.164308, 0.181586, 0.219506, 0.307865, 0.541928, 1.205061", \
                        "0.166582, 0.174043, 0.191323, 0.229250, 0.317652, 0.551913, 1.214273", \
                        "0.189118, 0.196570, 0.213845, 0.251751, 0.340107, 0.574530, 1.237528", \
                        "0.241777, 0.249256, 0.266472, 0.304209, 0.392389, 0.626855, 1.289871", \
                        "0.322095, 0.330536, 0.349373, 0.388933, 0.478534, 0.713734, 1.377034", \
                        "0.366919, 0.376409, 0.397229, 0.438849, 0.529389, 0.765069, 1.428869", \
                        "0.410180, 0.420910, 0.444580, 0.490060, 0.582710, 0.818170, 1.482870");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.035235, 0.040914, 0.055625, 0.094514, 0.206004, 0.537308, 1.498148", \
                        "0.035243, 0.040922, 0.055628, 0.094509, 0.205953, 0.537238, 1.497955", \
                        "0.035251, 0.040929, 0.055635, 0.094515, 0.205960, 0.537201, 1.497766", \
                        "0.035191, 0.040871, 0.055581, 0.094476, 0.205960, 0.537218, 1.497828", \
                        "0.035961, 0.041502, 0.055937, 0.094521, 0.205892, 0.537181, 1.497910", \
                        "0.043829, 0.049078, 0.062591, 0.099482, 0.208998, 0.538170, 1.497920", \
                        "0.050840, 0.056370, 0.069580, 0.104480, 0.211010, 0.539650, 1.498390", \
                        "0.059510, 0.065770, 0.079810, 0.113060, 0.214900, 0.540500, 1.499740");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.355529, 0.364536, 0.384793, 0.424586, 0.498235, 0.642095, 0.971666", \
                        "0.358028, 0.367031, 0.387290, 0.427118, 0.500784, 0.643846, 0.972611", \
                        "0.365504, 0.374471, 0.394669, 0.434452, 0.508149, 0.652054, 0.977443", \
                        "0.387566, 0.396522, 0.416678, 0.456379, 0.530033, 0.674106, 1.003178", \
                        "0.447305, 0.456255, 0.476390, 0.516054, 0.589648, 0.733730, 1.063301", \
                        "0.596604, 0.605444, 0.625374, 0.664754, 0.738064, 0.882024, 1.211914", \
                        "0.727369, 0.736779, 0.757839, 0.798669, 0.873089, 1.017499, 1.347389", \
                        "0.893130, 0.903570, 0.927030, 0.972110, 1.050930, 1.199270, 1.531690");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014294, 0.0040863, 0.0116818, 0.0333956, 0.0954706, 0.2729290");
                values ("0.060978, 0.065665, 0.076584, 0.100116, 0.153129, 0.287386, 0.675650", \
                        "0.060981, 0.065667, 0.076583, 0.100111, 0.153125, 0.287381, 0.675285", \
                        "0.060989, 0.065675, 0.076589, 0.100113, 0.153127, 0.287306, 0.675708", \
                        "0.060980, 0.065665, 0.076578, 0.100104, 0.153121, 0.287284, 0.675681", \
                        "0.060884, 0.065570, 0.076485, 0.100023, 0.153068, 0.287357, 0.675689", \
                        "0.059890, 0.064620, 0.075680, 0.099470, 0.152760, 0.287180, 0.675570", \
                        "0.067460, 0.071970, 0.082370, 0.104610, 0.155670, 0.288390, 0.676030", \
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
