/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__xnor3_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__xnor3_1") {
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
        capacitance : 0.0022123;
        rise_capacitance : 0.0023145;
        fall_capacitance : 0.0021101;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0055552;
        rise_capacitance : 0.0057032;
        fall_capacitance : 0.0054072;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C") {
        direction : "input";
        capacitance : 0.0035839;
        rise_capacitance : 0.0037257;
        fall_capacitance : 0.0034421;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)";
        max_capacitance : 0.1398381;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!B&C) | (B&!C)";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.180584, 0.190246, 0.211258, 0.256039, 0.295853, 0.356911, 0.604712, 1.236667", \
                        "0.185422, 0.195087, 0.216104, 0.260915, 0.300786, 0.361854, 0.609255, 1.241301", \
                        "0.196469, 0.206135, 0.227160, 0.271984, 0.311879, 0.373005, 0.620680, 1.251733", \
                        "0.221584, 0.231256, 0.252293, 0.297122, 0.337005, 0.398129, 0.645958, 1.276838", \
                        "0.272139, 0.281852, 0.302934, 0.347772, 0.387633, 0.448730, 0.696658, 1.328071", \
                        "0.352532, 0.363020, 0.385422, 0.431864, 0.472374, 0.533894, 0.782034, 1.413854", \
                        "0.401719, 0.412979, 0.436699, 0.484809, 0.526059, 0.588059, 0.836659, 1.468529", \
                        "0.452740, 0.465280, 0.491210, 0.542040, 0.584490, 0.647360, 0.896350, 1.528310");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.036144, 0.045006, 0.065982, 0.116947, 0.167121, 0.248720, 0.596904, 1.497322", \
                        "0.036148, 0.045010, 0.065984, 0.116958, 0.167132, 0.248718, 0.596912, 1.497234", \
                        "0.036162, 0.045023, 0.066001, 0.116967, 0.167143, 0.248723, 0.596901, 1.497343", \
                        "0.036204, 0.045077, 0.066060, 0.117021, 0.167177, 0.248734, 0.596898, 1.497359", \
                        "0.036558, 0.045415, 0.066361, 0.117237, 0.167316, 0.248791, 0.596828, 1.497270", \
                        "0.040158, 0.049244, 0.070316, 0.120611, 0.170019, 0.250627, 0.597190, 1.497400", \
                        "0.043790, 0.053060, 0.074250, 0.124080, 0.172870, 0.252700, 0.597980, 1.497340", \
                        "0.049620, 0.059300, 0.080700, 0.129790, 0.177550, 0.255980, 0.599000, 1.497700");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.304019, 0.315256, 0.337358, 0.377519, 0.408395, 0.450410, 0.593954, 0.908913", \
                        "0.309496, 0.320740, 0.342845, 0.383033, 0.413968, 0.456159, 0.598872, 0.913156", \
                        "0.322763, 0.334012, 0.356115, 0.396319, 0.427276, 0.469524, 0.612575, 0.924919", \
                        "0.354083, 0.365338, 0.387436, 0.427623, 0.458583, 0.500855, 0.644160, 0.958498", \
                        "0.426697, 0.437960, 0.460030, 0.500167, 0.531115, 0.573404, 0.716863, 1.032201", \
                        "0.583604, 0.595194, 0.617694, 0.658224, 0.689354, 0.731804, 0.875684, 1.191844", \
                        "0.703489, 0.715899, 0.739699, 0.781939, 0.813989, 0.857369, 1.002609, 1.319219", \
                        "0.858650, 0.872080, 0.897540, 0.941840, 0.975140, 1.020200, 1.169130, 1.488120");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0133717, 0.0213832, 0.0546827, 0.1398381");
                values ("0.053558, 0.058765, 0.070361, 0.096729, 0.121003, 0.158179, 0.305933, 0.688350", \
                        "0.053556, 0.058765, 0.070358, 0.096721, 0.121011, 0.158180, 0.305935, 0.688448", \
                        "0.053552, 0.058762, 0.070357, 0.096737, 0.120998, 0.158181, 0.305956, 0.688402", \
                        "0.053548, 0.058757, 0.070357, 0.096743, 0.121026, 0.158192, 0.305961, 0.688455", \
                        "0.053692, 0.058882, 0.070481, 0.096863, 0.121105, 0.158265, 0.305974, 0.688289", \
                        "0.057670, 0.062370, 0.073200, 0.098710, 0.122550, 0.159330, 0.306510, 0.688580", \
                        "0.064860, 0.069020, 0.079050, 0.103670, 0.127080, 0.163260, 0.308660, 0.689110", \
                        "0.075210, 0.078350, 0.086820, 0.109810, 0.134550, 0.170520, 0.315160, 0.692250");
            }
        }
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!B&!C) | (B&C)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.315073, 0.325490, 0.347887, 0.394717, 0.497543, 0.746930, 1.379857", \
                        "0.320496, 0.330915, 0.353318, 0.400174, 0.503241, 0.751820, 1.384081", \
                        "0.333730, 0.344155, 0.366560, 0.413430, 0.516573, 0.765488, 1.395713", \
                        "0.365444, 0.375870, 0.398273, 0.445153, 0.548337, 0.797553, 1.430898", \
                        "0.440053, 0.450478, 0.472889, 0.519780, 0.622989, 0.872201, 1.503131", \
                        "0.585604, 0.596064, 0.618534, 0.665484, 0.768724, 1.017984, 1.650464", \
                        "0.826310, 0.836900, 0.859580, 0.906790, 1.010170, 1.259420, 1.891870");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.039441, 0.048630, 0.070097, 0.121348, 0.252353, 0.598697, 1.497836", \
                        "0.039441, 0.048630, 0.070098, 0.121347, 0.252340, 0.598675, 1.497926", \
                        "0.039441, 0.048632, 0.070096, 0.121349, 0.252347, 0.598669, 1.498023", \
                        "0.039446, 0.048635, 0.070102, 0.121359, 0.252363, 0.598740, 1.497961", \
                        "0.039469, 0.048660, 0.070121, 0.121389, 0.252392, 0.598750, 1.497980", \
                        "0.039690, 0.048880, 0.070340, 0.121560, 0.252480, 0.598770, 1.498020", \
                        "0.040380, 0.049620, 0.071080, 0.122170, 0.252760, 0.598790, 1.497920");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.335017, 0.347230, 0.371064, 0.413951, 0.490688, 0.637822, 0.957423", \
                        "0.339893, 0.352111, 0.375952, 0.418864, 0.495679, 0.642678, 0.961741", \
                        "0.351455, 0.363669, 0.387518, 0.430444, 0.507350, 0.654749, 0.972783", \
                        "0.378477, 0.390681, 0.414544, 0.457482, 0.534419, 0.681763, 0.998308", \
                        "0.428823, 0.441055, 0.464919, 0.507857, 0.584824, 0.732358, 1.051001", \
                        "0.499994, 0.512224, 0.536084, 0.579024, 0.656054, 0.803604, 1.122114", \
                        "0.581050, 0.593270, 0.617100, 0.659970, 0.736960, 0.884560, 1.203030");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.058077, 0.063547, 0.075597, 0.102736, 0.165005, 0.312313, 0.691585", \
                        "0.058079, 0.063545, 0.075597, 0.102728, 0.165004, 0.312301, 0.691683", \
                        "0.058080, 0.063545, 0.075595, 0.102733, 0.165009, 0.312310, 0.691893", \
                        "0.058101, 0.063570, 0.075617, 0.102753, 0.165024, 0.312186, 0.691897", \
                        "0.058149, 0.063613, 0.075664, 0.102798, 0.165089, 0.312350, 0.691830", \
                        "0.058250, 0.063710, 0.075780, 0.102950, 0.165220, 0.312310, 0.691870", \
                        "0.058430, 0.063890, 0.075960, 0.103100, 0.165240, 0.312290, 0.691820");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&C) | (A&!C)";
            cell_rise ("delay_12x9") {
                index_1 ("0.0100000, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0007996, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.149124, 0.152971, 0.158740, 0.179725, 0.197908, 0.224650, 0.325828, 0.574173, 1.205387", \
                        "0.150590, 0.154440, 0.160212, 0.181198, 0.199383, 0.226128, 0.327564, 0.575771, 1.206878", \
                        "0.153088, 0.156937, 0.162708, 0.183700, 0.201974, 0.229055, 0.330838, 0.578983, 1.210571", \
                        "0.157118, 0.160968, 0.166738, 0.188107, 0.206649, 0.233739, 0.335527, 0.583525, 1.214076", \
                        "0.163434, 0.167282, 0.173255, 0.194864, 0.213412, 0.240496, 0.342301, 0.590355, 1.221283", \
                        "0.173196, 0.177046, 0.182812, 0.204357, 0.222898, 0.249977, 0.351776, 0.600304, 1.229156", \
                        "0.188091, 0.191938, 0.197695, 0.218648, 0.236805, 0.263694, 0.365428, 0.613936, 1.245688", \
                        "0.209654, 0.213490, 0.219234, 0.240134, 0.258255, 0.284927, 0.386161, 0.634575, 1.265995", \
                        "0.238064, 0.241984, 0.247838, 0.268954, 0.287142, 0.313839, 0.415039, 0.663399, 1.295611", \
                        "0.311794, 0.316132, 0.322538, 0.345153, 0.364195, 0.391704, 0.494154, 0.743084, 1.374674", \
                        "0.353539, 0.358379, 0.365449, 0.389789, 0.409729, 0.438029, 0.541309, 0.790789, 1.422679", \
                        "0.392500, 0.398080, 0.406190, 0.433490, 0.455090, 0.484870, 0.589890, 0.839360, 1.472060");
            }
            rise_transition ("delay_12x9") {
                index_1 ("0.0100000, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0007996, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.035863, 0.039348, 0.044732, 0.065803, 0.085666, 0.117022, 0.249132, 0.597319, 1.497119", \
                        "0.035866, 0.039350, 0.044736, 0.065808, 0.085673, 0.117020, 0.249276, 0.597128, 1.497091", \
                        "0.035869, 0.039354, 0.044739, 0.065813, 0.086873, 0.117872, 0.249286, 0.597145, 1.497052", \
                        "0.035872, 0.039358, 0.044745, 0.067281, 0.086894, 0.117893, 0.249283, 0.597082, 1.497032", \
                        "0.035872, 0.039357, 0.046448, 0.067312, 0.086924, 0.117924, 0.249315, 0.597137, 1.496968", \
                        "0.035863, 0.039349, 0.044738, 0.067333, 0.086950, 0.117957, 0.249337, 0.597127, 1.497127", \
                        "0.035827, 0.039313, 0.044705, 0.065799, 0.085678, 0.117960, 0.249312, 0.597145, 1.497002", \
                        "0.035834, 0.039322, 0.044710, 0.065804, 0.085690, 0.117060, 0.249176, 0.597308, 1.497378", \
                        "0.036915, 0.040375, 0.045720, 0.066574, 0.086253, 0.117424, 0.249221, 0.597323, 1.497420", \
                        "0.042170, 0.045619, 0.050876, 0.071343, 0.090620, 0.121207, 0.251697, 0.598210, 1.497500", \
                        "0.047870, 0.051360, 0.056580, 0.076500, 0.095150, 0.124850, 0.253340, 0.599300, 1.497830", \
                        "0.055790, 0.059630, 0.065150, 0.085070, 0.103030, 0.131440, 0.256310, 0.600160, 1.498810");
            }
            cell_fall ("delay_12x9") {
                index_1 ("0.0100000, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0007996, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.281183, 0.286118, 0.293233, 0.316814, 0.335090, 0.359421, 0.436032, 0.583176, 0.901295", \
                        "0.282722, 0.287656, 0.294768, 0.318356, 0.336629, 0.360959, 0.437457, 0.584502, 0.902599", \
                        "0.285454, 0.290387, 0.297498, 0.321088, 0.339362, 0.363700, 0.440226, 0.586457, 0.903417", \
                        "0.290022, 0.294954, 0.302064, 0.325654, 0.343932, 0.368271, 0.444833, 0.591443, 0.909101", \
                        "0.297388, 0.302317, 0.309424, 0.333013, 0.351287, 0.375631, 0.452222, 0.599046, 0.914023", \
                        "0.308982, 0.313911, 0.321014, 0.344596, 0.362865, 0.387205, 0.463813, 0.610758, 0.927306", \
                        "0.326880, 0.331804, 0.338908, 0.362479, 0.380735, 0.405064, 0.481680, 0.628792, 0.945628", \
                        "0.353595, 0.358516, 0.365619, 0.389167, 0.407404, 0.431711, 0.508320, 0.655460, 0.973085", \
                        "0.392074, 0.396992, 0.404081, 0.427587, 0.445795, 0.470074, 0.546662, 0.693940, 1.012481", \
                        "0.530064, 0.535274, 0.542754, 0.567204, 0.585864, 0.610524, 0.687674, 0.835364, 1.153984", \
                        "0.630349, 0.636299, 0.644769, 0.672099, 0.692609, 0.719299, 0.800709, 0.951599, 1.271319", \
                        "0.751130, 0.758220, 0.768260, 0.800240, 0.823760, 0.853820, 0.942370, 1.100080, 1.424370");
            }
            fall_transition ("delay_12x9") {
                index_1 ("0.0100000, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806686, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0007996, 0.0012786, 0.0032698, 0.0052289, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.056574, 0.058820, 0.062163, 0.074432, 0.085368, 0.101831, 0.164354, 0.311823, 0.691650", \
                        "0.056575, 0.058821, 0.062164, 0.074431, 0.085370, 0.101837, 0.164322, 0.311824, 0.691723", \
                        "0.056575, 0.058820, 0.062164, 0.074433, 0.085366, 0.101830, 0.164325, 0.311754, 0.691620", \
                        "0.056573, 0.058818, 0.062164, 0.074432, 0.085367, 0.101832, 0.164310, 0.311881, 0.691659", \
                        "0.056565, 0.058810, 0.062157, 0.074427, 0.085362, 0.101835, 0.164336, 0.311772, 0.691426", \
                        "0.056548, 0.058794, 0.062141, 0.074414, 0.085358, 0.101829, 0.164336, 0.311770, 0.691624", \
                        "0.056510, 0.058760, 0.062109, 0.074390, 0.085343, 0.101826, 0.164335, 0.311819, 0.691588", \
                        "0.056445, 0.058697, 0.062046, 0.074348, 0.085312, 0.101815, 0.164336, 0.311799, 0.691746", \
                        "0.056305, 0.058562, 0.061928, 0.074277, 0.085280, 0.101812, 0.164353, 0.311729, 0.691628", \
                        "0.062710, 0.064710, 0.067680, 0.078830, 0.089060, 0.104760, 0.165920, 0.312460, 0.691980", \
                        "0.075580, 0.077440, 0.080160, 0.090430, 0.100070, 0.115120, 0.174510, 0.317690, 0.693370", \
                        "0.094240, 0.096230, 0.099060, 0.108880, 0.117840, 0.132040, 0.189340, 0.329570, 0.699820");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&!C) | (A&C)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.219704, 0.230044, 0.252282, 0.298882, 0.401723, 0.650626, 1.282187", \
                        "0.224173, 0.234511, 0.256746, 0.303344, 0.406076, 0.654131, 1.285241", \
                        "0.236738, 0.247074, 0.269306, 0.315912, 0.418709, 0.667324, 1.297243", \
                        "0.267619, 0.277952, 0.300188, 0.346809, 0.449668, 0.698594, 1.329758", \
                        "0.330138, 0.340494, 0.362774, 0.409453, 0.512380, 0.761451, 1.393921", \
                        "0.424136, 0.434502, 0.456794, 0.503434, 0.606244, 0.855414, 1.488104", \
                        "0.564880, 0.575320, 0.597720, 0.644550, 0.747520, 0.996230, 1.628680");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.039076, 0.048227, 0.069635, 0.120832, 0.251886, 0.598518, 1.497989", \
                        "0.039063, 0.048214, 0.069620, 0.120821, 0.251878, 0.598524, 1.497914", \
                        "0.039047, 0.048198, 0.069606, 0.120816, 0.251886, 0.598536, 1.497827", \
                        "0.039047, 0.048203, 0.069614, 0.120816, 0.251917, 0.598503, 1.497859", \
                        "0.039184, 0.048342, 0.069756, 0.120953, 0.251988, 0.598559, 1.497917", \
                        "0.039261, 0.048426, 0.069817, 0.120870, 0.251980, 0.598670, 1.498000", \
                        "0.039740, 0.048850, 0.070300, 0.121450, 0.252040, 0.597860, 1.497640");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.242612, 0.254311, 0.277290, 0.318976, 0.394208, 0.540564, 0.857852", \
                        "0.246892, 0.258594, 0.281570, 0.323262, 0.398616, 0.543956, 0.858674", \
                        "0.256328, 0.268018, 0.290976, 0.332617, 0.407843, 0.552842, 0.866685", \
                        "0.278610, 0.290271, 0.313167, 0.354745, 0.430031, 0.575689, 0.894508", \
                        "0.334909, 0.346494, 0.369293, 0.410800, 0.486117, 0.632007, 0.950621", \
                        "0.399981, 0.411455, 0.434057, 0.475284, 0.550174, 0.695794, 1.013424", \
                        "0.460330, 0.471860, 0.494590, 0.535990, 0.611200, 0.756850, 1.073900");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.054805, 0.060363, 0.072614, 0.099996, 0.162345, 0.309699, 0.690511", \
                        "0.054770, 0.060329, 0.072584, 0.099973, 0.162313, 0.309664, 0.690285", \
                        "0.054606, 0.060177, 0.072458, 0.099892, 0.162253, 0.309694, 0.690344", \
                        "0.054192, 0.059805, 0.072163, 0.099705, 0.162181, 0.309590, 0.690182", \
                        "0.053606, 0.059344, 0.071896, 0.099626, 0.162179, 0.309592, 0.690457", \
                        "0.052959, 0.058716, 0.071302, 0.098982, 0.161380, 0.309240, 0.690190", \
                        "0.053390, 0.059190, 0.071810, 0.099590, 0.162050, 0.309050, 0.688540");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A&B) | (A&!B)";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.087088, 0.096462, 0.116888, 0.160635, 0.260288, 0.507182, 1.138257", \
                        "0.091497, 0.100873, 0.121311, 0.165135, 0.264913, 0.511676, 1.142361", \
                        "0.102027, 0.111373, 0.131771, 0.175624, 0.275579, 0.522732, 1.152763", \
                        "0.126265, 0.135469, 0.155720, 0.199530, 0.299594, 0.546860, 1.175508", \
                        "0.164669, 0.173976, 0.194450, 0.239033, 0.339799, 0.587277, 1.217901", \
                        "0.211506, 0.222134, 0.243794, 0.288705, 0.390083, 0.639514, 1.270274", \
                        "0.232839, 0.245029, 0.268889, 0.315109, 0.416619, 0.665749, 1.297729", \
                        "0.247740, 0.261850, 0.289180, 0.338560, 0.440920, 0.689520, 1.322740");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.034784, 0.043669, 0.064784, 0.116176, 0.248708, 0.597140, 1.497134", \
                        "0.034755, 0.043643, 0.064759, 0.116158, 0.248686, 0.597103, 1.497123", \
                        "0.034592, 0.043503, 0.064659, 0.116077, 0.248649, 0.597123, 1.497018", \
                        "0.034238, 0.043151, 0.064349, 0.115842, 0.248527, 0.597060, 1.496946", \
                        "0.036188, 0.044705, 0.065719, 0.117454, 0.249418, 0.597110, 1.497069", \
                        "0.044722, 0.052037, 0.070364, 0.119329, 0.251592, 0.599377, 1.497180", \
                        "0.052060, 0.059560, 0.076730, 0.122640, 0.252060, 0.600530, 1.498740", \
                        "0.060860, 0.069390, 0.086780, 0.129370, 0.254100, 0.600540, 1.500020");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.140929, 0.150626, 0.170544, 0.208782, 0.281317, 0.426320, 0.742914", \
                        "0.144629, 0.154286, 0.174161, 0.212402, 0.285210, 0.429173, 0.744949", \
                        "0.154781, 0.164332, 0.184059, 0.222176, 0.294937, 0.439467, 0.753191", \
                        "0.181667, 0.191005, 0.210402, 0.248161, 0.320661, 0.465248, 0.782268", \
                        "0.248743, 0.257655, 0.276238, 0.312903, 0.384393, 0.528356, 0.845141", \
                        "0.366643, 0.377485, 0.398837, 0.437415, 0.509454, 0.654424, 0.971954", \
                        "0.446599, 0.458859, 0.482979, 0.525199, 0.598829, 0.744349, 1.064619", \
                        "0.546440, 0.560200, 0.587420, 0.634900, 0.713090, 0.859540, 1.181090");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.039331, 0.046303, 0.061384, 0.092896, 0.159217, 0.309349, 0.690890", \
                        "0.039114, 0.046081, 0.061157, 0.092674, 0.159047, 0.309269, 0.690682", \
                        "0.038638, 0.045598, 0.060677, 0.092226, 0.158693, 0.309034, 0.690650", \
                        "0.037599, 0.044556, 0.059666, 0.091320, 0.158014, 0.308657, 0.690245", \
                        "0.036757, 0.043152, 0.057555, 0.088959, 0.156026, 0.307505, 0.689962", \
                        "0.047964, 0.054293, 0.067076, 0.094334, 0.158703, 0.309240, 0.690710", \
                        "0.055740, 0.062890, 0.076570, 0.102410, 0.162100, 0.312720, 0.694450", \
                        "0.064310, 0.072500, 0.088030, 0.114880, 0.170440, 0.315200, 0.698990");
            }
        }
        timing () {
            related_pin : "C";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A&!B) | (A&B)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.147541, 0.157470, 0.179092, 0.225012, 0.327111, 0.576423, 1.207517", \
                        "0.152795, 0.162724, 0.184355, 0.230302, 0.332693, 0.581071, 1.211491", \
                        "0.165966, 0.175898, 0.197538, 0.243506, 0.345943, 0.594661, 1.224193", \
                        "0.197295, 0.207221, 0.228867, 0.274857, 0.377291, 0.626215, 1.257078", \
                        "0.261450, 0.271336, 0.292912, 0.338838, 0.441195, 0.690096, 1.321511", \
                        "0.362411, 0.372232, 0.393738, 0.439614, 0.541844, 0.790644, 1.423114", \
                        "0.518080, 0.527860, 0.549370, 0.595460, 0.698200, 0.946970, 1.578900");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.036849, 0.046070, 0.067697, 0.119393, 0.251178, 0.598402, 1.497991", \
                        "0.036855, 0.046073, 0.067703, 0.119395, 0.251191, 0.598400, 1.497936", \
                        "0.036860, 0.046078, 0.067705, 0.119395, 0.251183, 0.598403, 1.497820", \
                        "0.036843, 0.046059, 0.067684, 0.119372, 0.251171, 0.598396, 1.497907", \
                        "0.036547, 0.045787, 0.067470, 0.119236, 0.251127, 0.598400, 1.497865", \
                        "0.036526, 0.045763, 0.067482, 0.119280, 0.251019, 0.598350, 1.497960", \
                        "0.037130, 0.046230, 0.067940, 0.120040, 0.251810, 0.598370, 1.497690");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.151061, 0.162089, 0.184086, 0.224592, 0.298851, 0.444345, 0.759880", \
                        "0.156254, 0.167287, 0.189297, 0.229855, 0.304266, 0.448039, 0.763457", \
                        "0.167429, 0.178448, 0.200415, 0.240910, 0.315132, 0.457383, 0.771139", \
                        "0.189677, 0.200445, 0.222022, 0.262126, 0.336177, 0.481542, 0.800149", \
                        "0.235311, 0.244856, 0.264717, 0.303058, 0.375790, 0.519968, 0.837331", \
                        "0.275969, 0.285438, 0.305017, 0.342791, 0.414612, 0.557454, 0.874844", \
                        "0.306950, 0.316290, 0.335650, 0.373210, 0.445020, 0.588320, 0.904350");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012786, 0.0032698, 0.0083618, 0.0213832, 0.0546827, 0.1398381");
                values ("0.047340, 0.053559, 0.066976, 0.095962, 0.159859, 0.308562, 0.690015", \
                        "0.047358, 0.053580, 0.067008, 0.095993, 0.159883, 0.308503, 0.690114", \
                        "0.047144, 0.053392, 0.066885, 0.095937, 0.159849, 0.308418, 0.689948", \
                        "0.045263, 0.051720, 0.065594, 0.095105, 0.159331, 0.308187, 0.689943", \
                        "0.039072, 0.045768, 0.060364, 0.091198, 0.156811, 0.306735, 0.689511", \
                        "0.038352, 0.044979, 0.059400, 0.089915, 0.155005, 0.304523, 0.688350", \
                        "0.037670, 0.044320, 0.058810, 0.089590, 0.155400, 0.305440, 0.686270");
            }
        }
    }
}
