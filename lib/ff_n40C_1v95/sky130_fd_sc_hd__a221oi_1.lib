/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__a221oi_1.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__a221oi_1") {
    /* left out: A1-Y-negative_unate: fall_transition at slew 24.29 ps, load 0.722 fF is 1.229 of the bound after 3 rounds of midpoints */
    /* left out: A2-Y-negative_unate: fall_transition at slew 24.29 ps, load 0.722 fF is 1.214 of the bound after 3 rounds of midpoints */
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
        capacitance : 0.0023319;
        rise_capacitance : 0.0024828;
        fall_capacitance : 0.0021809;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0022917;
        rise_capacitance : 0.0024264;
        fall_capacitance : 0.0021571;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.0023721;
        rise_capacitance : 0.0025598;
        fall_capacitance : 0.0021844;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.0022958;
        rise_capacitance : 0.0024760;
        fall_capacitance : 0.0021155;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C1") {
        direction : "input";
        capacitance : 0.0023323;
        rise_capacitance : 0.0025293;
        fall_capacitance : 0.0021353;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        max_capacitance : 0.0411752;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.144953, 0.155537, 0.177365, 0.222165, 0.314046, 0.504420, 0.666372, 0.904604", \
                        "0.147409, 0.158047, 0.180038, 0.225180, 0.317629, 0.507968, 0.670489, 0.908924", \
                        "0.156189, 0.166756, 0.188660, 0.233826, 0.326726, 0.518187, 0.680179, 0.918215", \
                        "0.178704, 0.189154, 0.210816, 0.255622, 0.348286, 0.540054, 0.702868, 0.941658", \
                        "0.199463, 0.209901, 0.231496, 0.276137, 0.368525, 0.560040, 0.722838, 0.961715", \
                        "0.229706, 0.240858, 0.262845, 0.307569, 0.399808, 0.591063, 0.753761, 0.992611", \
                        "0.268051, 0.280555, 0.305559, 0.354535, 0.447695, 0.638880, 0.801480, 1.040260", \
                        "0.318239, 0.332780, 0.361463, 0.416331, 0.518964, 0.712104, 0.874784, 1.113554", \
                        "0.383099, 0.400339, 0.434249, 0.498349, 0.614589, 0.823399, 0.986809, 1.225939", \
                        "0.471200, 0.491190, 0.530760, 0.606010, 0.741680, 0.977040, 1.154270, 1.397530");
            }
            rise_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.135356, 0.149361, 0.178630, 0.239661, 0.366840, 0.631896, 0.858061, 1.205425", \
                        "0.135366, 0.149370, 0.178634, 0.239662, 0.366841, 0.631980, 0.857985, 1.205386", \
                        "0.135366, 0.149376, 0.178638, 0.239664, 0.366850, 0.631979, 0.857985, 1.205536", \
                        "0.135581, 0.149554, 0.178748, 0.239687, 0.366846, 0.631988, 0.858126, 1.205558", \
                        "0.138654, 0.151969, 0.179962, 0.239978, 0.366890, 0.631979, 0.857988, 1.205571", \
                        "0.148088, 0.160703, 0.187475, 0.244712, 0.367534, 0.632003, 0.858065, 1.205377", \
                        "0.168843, 0.180546, 0.204853, 0.258207, 0.375660, 0.632421, 0.858130, 1.205435", \
                        "0.196564, 0.209456, 0.235787, 0.288572, 0.397112, 0.642411, 0.860950, 1.205590", \
                        "0.235740, 0.249760, 0.277970, 0.333700, 0.443580, 0.671620, 0.880020, 1.213230", \
                        "0.284800, 0.300710, 0.332550, 0.394460, 0.511700, 0.736830, 0.930870, 1.247190");
            }
            cell_fall ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.027413, 0.029726, 0.034391, 0.043717, 0.062378, 0.100762, 0.132872, 0.179033", \
                        "0.031518, 0.033811, 0.038457, 0.047779, 0.066407, 0.104670, 0.136905, 0.183194", \
                        "0.041503, 0.043790, 0.048180, 0.057317, 0.075915, 0.113940, 0.146039, 0.192292", \
                        "0.055837, 0.059157, 0.065583, 0.077447, 0.098184, 0.135995, 0.167732, 0.213807", \
                        "0.063050, 0.067101, 0.074950, 0.089433, 0.114658, 0.156369, 0.188199, 0.234176", \
                        "0.069135, 0.074080, 0.083684, 0.101442, 0.132348, 0.183166, 0.218905, 0.264900", \
                        "0.072555, 0.078572, 0.090293, 0.112049, 0.149994, 0.212256, 0.255843, 0.310073", \
                        "0.070804, 0.078120, 0.092388, 0.118936, 0.165450, 0.241943, 0.295414, 0.361706", \
                        "0.059747, 0.068647, 0.086014, 0.118373, 0.175199, 0.269059, 0.334729, 0.416049", \
                        "0.032690, 0.043510, 0.064640, 0.104130, 0.173540, 0.288360, 0.368940, 0.468840");
            }
            fall_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.031759, 0.034380, 0.039858, 0.051297, 0.075316, 0.125437, 0.167775, 0.229964", \
                        "0.031101, 0.033817, 0.039467, 0.051154, 0.075296, 0.125217, 0.168218, 0.229599", \
                        "0.034270, 0.036480, 0.041279, 0.051810, 0.075086, 0.125085, 0.168143, 0.230371", \
                        "0.048781, 0.051056, 0.055678, 0.064589, 0.083582, 0.128049, 0.169559, 0.230362", \
                        "0.060474, 0.063089, 0.068347, 0.078536, 0.097479, 0.137397, 0.175211, 0.233026", \
                        "0.076120, 0.079227, 0.085393, 0.097190, 0.118947, 0.158078, 0.191725, 0.244307", \
                        "0.096738, 0.100491, 0.107886, 0.121924, 0.147358, 0.192132, 0.225046, 0.272443", \
                        "0.123931, 0.128486, 0.137450, 0.154383, 0.184801, 0.237035, 0.275382, 0.324828", \
                        "0.160213, 0.165747, 0.176640, 0.197137, 0.233764, 0.295993, 0.340557, 0.398420", \
                        "0.209210, 0.215990, 0.229250, 0.254120, 0.298360, 0.373150, 0.426710, 0.494570");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.160873, 0.170751, 0.191253, 0.233635, 0.320582, 0.501614, 0.656354, 0.886616", \
                        "0.164309, 0.174245, 0.194879, 0.237441, 0.325047, 0.505519, 0.660392, 0.890726", \
                        "0.174374, 0.184305, 0.204952, 0.247606, 0.335582, 0.517408, 0.671413, 0.900835", \
                        "0.198960, 0.208853, 0.229406, 0.271940, 0.359921, 0.542119, 0.696934, 0.927148", \
                        "0.221533, 0.231423, 0.251945, 0.294414, 0.382292, 0.564422, 0.719305, 0.949695", \
                        "0.255568, 0.265550, 0.286153, 0.328660, 0.416515, 0.598587, 0.753481, 0.983851", \
                        "0.301711, 0.313044, 0.335879, 0.380439, 0.468606, 0.650780, 0.805680, 1.036050", \
                        "0.361559, 0.374704, 0.400892, 0.451594, 0.547254, 0.730264, 0.885324, 1.115744", \
                        "0.438569, 0.454259, 0.485389, 0.544959, 0.654249, 0.850919, 1.006529, 1.237219", \
                        "0.540800, 0.559290, 0.596110, 0.666740, 0.795520, 1.020160, 1.188680, 1.422200");
            }
            rise_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.147744, 0.161051, 0.188851, 0.246714, 0.367119, 0.617878, 0.831727, 1.164156", \
                        "0.147744, 0.161053, 0.188857, 0.246716, 0.367135, 0.617970, 0.831823, 1.164192", \
                        "0.147736, 0.161054, 0.188858, 0.246707, 0.367132, 0.617947, 0.831818, 1.164148", \
                        "0.147782, 0.161102, 0.188886, 0.246711, 0.367159, 0.617972, 0.831837, 1.164167", \
                        "0.148996, 0.161857, 0.189208, 0.246824, 0.367172, 0.617966, 0.831723, 1.164198", \
                        "0.156691, 0.168959, 0.194819, 0.249735, 0.367383, 0.617893, 0.831733, 1.163976", \
                        "0.175427, 0.186596, 0.210413, 0.261826, 0.373805, 0.618155, 0.831727, 1.164058", \
                        "0.205518, 0.217591, 0.242238, 0.290820, 0.394428, 0.626710, 0.833890, 1.164150", \
                        "0.247090, 0.260250, 0.286710, 0.338920, 0.440890, 0.656140, 0.852340, 1.170640", \
                        "0.299790, 0.314920, 0.345080, 0.403450, 0.513560, 0.723300, 0.905070, 1.205550");
            }
            cell_fall ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.030924, 0.033235, 0.037902, 0.047173, 0.065924, 0.104038, 0.136167, 0.182280", \
                        "0.034933, 0.037242, 0.041926, 0.051299, 0.069985, 0.107866, 0.140324, 0.186539", \
                        "0.043750, 0.046071, 0.050714, 0.060058, 0.078964, 0.117084, 0.149473, 0.195032", \
                        "0.057737, 0.060812, 0.066793, 0.077986, 0.098505, 0.137240, 0.169364, 0.215565", \
                        "0.065413, 0.069148, 0.076386, 0.089777, 0.113462, 0.154953, 0.187681, 0.234314", \
                        "0.072168, 0.076759, 0.085674, 0.102115, 0.130745, 0.178695, 0.214143, 0.261345", \
                        "0.076333, 0.081998, 0.093000, 0.113332, 0.148649, 0.206577, 0.247660, 0.300536", \
                        "0.075224, 0.082203, 0.095795, 0.120948, 0.164725, 0.236170, 0.285980, 0.348210", \
                        "0.064488, 0.073104, 0.089882, 0.120990, 0.175219, 0.263829, 0.325309, 0.401349", \
                        "0.037100, 0.047740, 0.068470, 0.106980, 0.174120, 0.283940, 0.360210, 0.454220");
            }
            fall_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.031759, 0.034375, 0.039853, 0.051303, 0.075341, 0.125564, 0.168138, 0.230237", \
                        "0.031493, 0.034137, 0.039687, 0.051218, 0.075208, 0.125237, 0.167931, 0.229666", \
                        "0.033091, 0.035493, 0.040610, 0.051644, 0.075040, 0.125388, 0.167823, 0.230204", \
                        "0.043395, 0.045604, 0.050223, 0.059711, 0.080551, 0.127223, 0.169258, 0.230282", \
                        "0.053130, 0.055498, 0.060315, 0.070123, 0.089965, 0.133280, 0.172985, 0.232124", \
                        "0.066709, 0.069391, 0.074791, 0.085486, 0.106317, 0.147068, 0.183464, 0.239732", \
                        "0.084914, 0.088066, 0.094388, 0.106609, 0.129616, 0.172760, 0.207594, 0.258816", \
                        "0.109050, 0.112840, 0.120370, 0.134855, 0.161480, 0.209114, 0.245986, 0.296843", \
                        "0.141223, 0.145775, 0.154826, 0.172181, 0.203785, 0.258887, 0.299580, 0.353960", \
                        "0.184440, 0.189950, 0.200860, 0.221760, 0.259630, 0.325000, 0.372210, 0.434090");
            }
        }
        timing () {
            related_pin : "C1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_12x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0065530, 0.0094641, 0.0136684, 0.0197405, 0.0285100, 0.0411752");
                values ("0.118443, 0.128475, 0.149229, 0.192018, 0.227683, 0.279441, 0.353853, 0.460944, 0.621505, 0.857203", \
                        "0.120840, 0.130896, 0.151743, 0.194670, 0.230855, 0.282805, 0.356998, 0.463751, 0.624512, 0.860448", \
                        "0.129365, 0.139343, 0.160079, 0.202940, 0.239227, 0.291327, 0.366130, 0.473736, 0.633848, 0.868701", \
                        "0.152990, 0.162787, 0.183207, 0.225614, 0.261653, 0.313546, 0.388270, 0.495877, 0.657017, 0.892678", \
                        "0.176249, 0.185780, 0.205852, 0.247860, 0.283658, 0.335284, 0.409738, 0.517117, 0.678549, 0.914205", \
                        "0.213120, 0.222799, 0.241952, 0.282761, 0.318183, 0.369421, 0.443456, 0.550423, 0.712191, 0.947441", \
                        "0.260173, 0.271603, 0.294306, 0.337910, 0.372276, 0.422652, 0.496048, 0.603352, 0.764560, 0.999030", \
                        "0.319043, 0.332620, 0.359573, 0.411150, 0.451474, 0.505434, 0.577794, 0.685644, 0.845804, 1.079044", \
                        "0.354012, 0.368792, 0.398152, 0.454392, 0.498292, 0.556912, 0.634352, 0.742432, 0.901852, 1.134242", \
                        "0.393549, 0.409589, 0.441519, 0.502769, 0.550639, 0.614499, 0.698579, 0.813329, 0.971589, 1.202839", \
                        "0.438629, 0.455959, 0.490549, 0.557139, 0.609289, 0.678899, 0.770469, 0.895989, 1.058259, 1.288239", \
                        "0.490540, 0.509150, 0.546430, 0.618540, 0.675240, 0.751030, 0.850860, 0.988330, 1.164120, 1.394330");
            }
            rise_transition ("delay_12x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0065530, 0.0094641, 0.0136684, 0.0197405, 0.0285100, 0.0411752");
                values ("0.146843, 0.160360, 0.188452, 0.246578, 0.295958, 0.367142, 0.469782, 0.617954, 0.858124, 1.205459", \
                        "0.146566, 0.160152, 0.188332, 0.246535, 0.295946, 0.367141, 0.469771, 0.617972, 0.858058, 1.205523", \
                        "0.145643, 0.159432, 0.187908, 0.246401, 0.295901, 0.367113, 0.469812, 0.617980, 0.858050, 1.205516", \
                        "0.143102, 0.156591, 0.185000, 0.245137, 0.295396, 0.367006, 0.469796, 0.617932, 0.858111, 1.205496", \
                        "0.147398, 0.160048, 0.186767, 0.243780, 0.293450, 0.366300, 0.469695, 0.617947, 0.858099, 1.205523", \
                        "0.160046, 0.171763, 0.196517, 0.249680, 0.296426, 0.365656, 0.468257, 0.617853, 0.858082, 1.205408", \
                        "0.183765, 0.196464, 0.219270, 0.268366, 0.311553, 0.376094, 0.472677, 0.631193, 0.857953, 1.205479", \
                        "0.211991, 0.226021, 0.253791, 0.306649, 0.346764, 0.406164, 0.495341, 0.645036, 0.860220, 1.205230", \
                        "0.229808, 0.244744, 0.274153, 0.330225, 0.374275, 0.431810, 0.517230, 0.662150, 0.869880, 1.206110", \
                        "0.250000, 0.266040, 0.297510, 0.357140, 0.403600, 0.465860, 0.548700, 0.688790, 0.888440, 1.214240", \
                        "0.272610, 0.289920, 0.323860, 0.387880, 0.437370, 0.503400, 0.590660, 0.727100, 0.918350, 1.232820", \
                        "0.297840, 0.316530, 0.353270, 0.422370, 0.475680, 0.546250, 0.639350, 0.779020, 0.962740, 1.265030");
            }
            cell_fall ("delay_12x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0065530, 0.0094641, 0.0136684, 0.0197405, 0.0285100, 0.0411752");
                values ("0.016448, 0.017910, 0.020879, 0.027013, 0.032160, 0.039431, 0.050351, 0.066179, 0.088219, 0.120184", \
                        "0.020824, 0.022274, 0.025291, 0.031482, 0.036691, 0.044059, 0.054813, 0.070501, 0.092852, 0.124476", \
                        "0.027956, 0.030133, 0.034225, 0.041571, 0.046834, 0.054364, 0.064964, 0.080606, 0.102811, 0.134721", \
                        "0.035081, 0.038403, 0.044716, 0.055903, 0.064149, 0.074594, 0.087783, 0.104022, 0.126021, 0.157547", \
                        "0.037417, 0.041529, 0.049331, 0.063237, 0.073398, 0.086436, 0.102688, 0.122841, 0.147790, 0.179232", \
                        "0.037616, 0.042658, 0.052290, 0.069480, 0.082120, 0.098225, 0.118367, 0.143373, 0.174141, 0.211597", \
                        "0.033945, 0.040150, 0.051961, 0.073113, 0.088783, 0.108711, 0.133747, 0.164724, 0.202626, 0.249075", \
                        "0.023585, 0.031174, 0.045678, 0.071741, 0.090919, 0.115508, 0.146496, 0.184747, 0.231937, 0.289096", \
                        "0.014603, 0.023001, 0.039018, 0.067848, 0.089259, 0.116404, 0.150857, 0.193469, 0.245810, 0.309716", \
                        "0.002113, 0.011363, 0.029056, 0.061031, 0.084689, 0.114965, 0.153047, 0.200429, 0.258579, 0.329619", \
                        "-0.014821, -0.004671, 0.014869, 0.050279, 0.076519, 0.109949, 0.152299, 0.204799, 0.269449, 0.348559", \
                        "-0.037320, -0.026230, -0.004840, 0.034360, 0.063330, 0.100530, 0.147490, 0.205790, 0.277680, 0.365380");
            }
            fall_transition ("delay_12x10") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0065530, 0.0094641, 0.0136684, 0.0197405, 0.0285100, 0.0411752");
                values ("0.018391, 0.020310, 0.024279, 0.032596, 0.039558, 0.049737, 0.063872, 0.085053, 0.115345, 0.158712", \
                        "0.019480, 0.021132, 0.024735, 0.032560, 0.039533, 0.049749, 0.064219, 0.084613, 0.114637, 0.158942", \
                        "0.027036, 0.028139, 0.030740, 0.036941, 0.042680, 0.051399, 0.064755, 0.084923, 0.115042, 0.158523", \
                        "0.043344, 0.044900, 0.048101, 0.054526, 0.059606, 0.066402, 0.077144, 0.093977, 0.119458, 0.160700", \
                        "0.055659, 0.057474, 0.061205, 0.068642, 0.074592, 0.082471, 0.093608, 0.107632, 0.131477, 0.169024", \
                        "0.071959, 0.074083, 0.078471, 0.087215, 0.094212, 0.103655, 0.116355, 0.133054, 0.153875, 0.186008", \
                        "0.093669, 0.096143, 0.101298, 0.111631, 0.119948, 0.131175, 0.145921, 0.165620, 0.191054, 0.222773", \
                        "0.122926, 0.125790, 0.131795, 0.143996, 0.153839, 0.167267, 0.185043, 0.208234, 0.237850, 0.276672", \
                        "0.141309, 0.144389, 0.150864, 0.164063, 0.174824, 0.189426, 0.208850, 0.234077, 0.266761, 0.308852", \
                        "0.162826, 0.166136, 0.173111, 0.187430, 0.199060, 0.214991, 0.236261, 0.264137, 0.299661, 0.344916", \
                        "0.188063, 0.191628, 0.199178, 0.214633, 0.227326, 0.244590, 0.267850, 0.298230, 0.337340, 0.387390", \
                        "0.217700, 0.221550, 0.229710, 0.246500, 0.260270, 0.279070, 0.304390, 0.337650, 0.380690, 0.435370");
            }
        }
    }
}
