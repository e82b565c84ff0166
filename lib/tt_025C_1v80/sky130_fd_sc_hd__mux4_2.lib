/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__mux4_2.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__mux4_2") {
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
    pin ("A0") {
        direction : "input";
        capacitance : 0.0017279;
        rise_capacitance : 0.0017670;
        fall_capacitance : 0.0016887;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A1") {
        direction : "input";
        capacitance : 0.0017598;
        rise_capacitance : 0.0017989;
        fall_capacitance : 0.0017207;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0017174;
        rise_capacitance : 0.0017539;
        fall_capacitance : 0.0016808;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A3") {
        direction : "input";
        capacitance : 0.0016898;
        rise_capacitance : 0.0017270;
        fall_capacitance : 0.0016526;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S0") {
        direction : "input";
        capacitance : 0.0055044;
        rise_capacitance : 0.0056264;
        fall_capacitance : 0.0053824;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("S1") {
        direction : "input";
        capacitance : 0.0032792;
        rise_capacitance : 0.0033734;
        fall_capacitance : 0.0031850;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
        max_capacitance : 0.2845877;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.188546, 0.196768, 0.215617, 0.256078, 0.346920, 0.582206, 1.250637", \
                        "0.192695, 0.200917, 0.219769, 0.260250, 0.351273, 0.586108, 1.254051", \
                        "0.201404, 0.209627, 0.228481, 0.268962, 0.360001, 0.595476, 1.262313", \
                        "0.220975, 0.229199, 0.248054, 0.288532, 0.379572, 0.615100, 1.283458", \
                        "0.263731, 0.271961, 0.290817, 0.331291, 0.422366, 0.658014, 1.326511", \
                        "0.337296, 0.346129, 0.366181, 0.408389, 0.501094, 0.737414, 1.406334", \
                        "0.437040, 0.447320, 0.470310, 0.516860, 0.613910, 0.852280, 1.521390");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036944, 0.043009, 0.058385, 0.097696, 0.207182, 0.534226, 1.498128", \
                        "0.036945, 0.043011, 0.058388, 0.097701, 0.207172, 0.534221, 1.498177", \
                        "0.036949, 0.043015, 0.058391, 0.097702, 0.207181, 0.534223, 1.498092", \
                        "0.036949, 0.043017, 0.058394, 0.097713, 0.207177, 0.534216, 1.497992", \
                        "0.037147, 0.043182, 0.058515, 0.097792, 0.207224, 0.534218, 1.498114", \
                        "0.040718, 0.046942, 0.062443, 0.101437, 0.209596, 0.534860, 1.498210", \
                        "0.049850, 0.056500, 0.072450, 0.110950, 0.216400, 0.537570, 1.498670");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.414738, 0.425573, 0.449806, 0.496678, 0.581089, 0.740935, 1.091247", \
                        "0.420111, 0.430951, 0.455192, 0.502104, 0.586719, 0.746155, 1.095881", \
                        "0.432514, 0.443335, 0.467590, 0.514504, 0.599179, 0.759526, 1.105903", \
                        "0.457631, 0.468482, 0.492727, 0.539634, 0.624304, 0.784605, 1.135598", \
                        "0.511925, 0.522773, 0.547013, 0.593907, 0.678552, 0.838841, 1.189331", \
                        "0.634694, 0.645534, 0.669744, 0.716584, 0.801184, 0.961514, 1.312264", \
                        "0.877410, 0.889110, 0.915200, 0.965190, 1.053960, 1.218550, 1.571580");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.075457, 0.080524, 0.092307, 0.117518, 0.173942, 0.313812, 0.706871", \
                        "0.075456, 0.080525, 0.092306, 0.117520, 0.173948, 0.313787, 0.707024", \
                        "0.075457, 0.080531, 0.092305, 0.117519, 0.173943, 0.313784, 0.707033", \
                        "0.075463, 0.080522, 0.092299, 0.117513, 0.173932, 0.313727, 0.707048", \
                        "0.075409, 0.080472, 0.092251, 0.117479, 0.173925, 0.313710, 0.706710", \
                        "0.075560, 0.080580, 0.092340, 0.117550, 0.173990, 0.313820, 0.707100", \
                        "0.086760, 0.091620, 0.103080, 0.127740, 0.183170, 0.320670, 0.710120");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.188908, 0.197171, 0.216135, 0.256891, 0.348522, 0.585144, 1.254657", \
                        "0.193276, 0.201542, 0.220509, 0.261279, 0.353032, 0.589233, 1.258101", \
                        "0.202610, 0.210878, 0.229848, 0.270617, 0.362401, 0.599130, 1.266813", \
                        "0.223439, 0.231706, 0.250676, 0.291444, 0.383213, 0.619978, 1.289318", \
                        "0.268587, 0.276854, 0.295817, 0.336557, 0.428259, 0.665027, 1.334671", \
                        "0.347639, 0.356488, 0.376592, 0.418946, 0.512044, 0.749204, 1.419174", \
                        "0.459980, 0.470250, 0.493230, 0.539800, 0.637020, 0.875980, 1.546110");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036925, 0.043000, 0.058369, 0.097634, 0.207039, 0.534169, 1.498144", \
                        "0.036927, 0.043001, 0.058373, 0.097629, 0.207053, 0.534156, 1.498231", \
                        "0.036929, 0.043004, 0.058375, 0.097639, 0.207057, 0.534216, 1.498202", \
                        "0.036928, 0.043001, 0.058375, 0.097635, 0.207055, 0.534183, 1.498154", \
                        "0.037049, 0.043108, 0.058450, 0.097707, 0.207111, 0.534223, 1.498231", \
                        "0.040573, 0.046803, 0.062286, 0.101234, 0.209382, 0.534800, 1.498240", \
                        "0.049630, 0.056330, 0.072250, 0.110690, 0.216180, 0.537490, 1.498870");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.417979, 0.428741, 0.452936, 0.499893, 0.584535, 0.744788, 1.095437", \
                        "0.423160, 0.433936, 0.458142, 0.505127, 0.589998, 0.749807, 1.099941", \
                        "0.435004, 0.445788, 0.470001, 0.516991, 0.601919, 0.762581, 1.109603", \
                        "0.458592, 0.469385, 0.493606, 0.540592, 0.625519, 0.786156, 1.137298", \
                        "0.509027, 0.519840, 0.544056, 0.591032, 0.675923, 0.836531, 1.187341", \
                        "0.622694, 0.633504, 0.657714, 0.704634, 0.789484, 0.950124, 1.301204", \
                        "0.841420, 0.853130, 0.879280, 0.929540, 1.018810, 1.184120, 1.537930");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.074983, 0.080079, 0.091913, 0.117230, 0.173683, 0.313654, 0.706944", \
                        "0.074989, 0.080079, 0.091913, 0.117229, 0.173701, 0.313664, 0.707039", \
                        "0.074994, 0.080080, 0.091911, 0.117227, 0.173694, 0.313677, 0.707192", \
                        "0.074996, 0.080072, 0.091905, 0.117223, 0.173705, 0.313671, 0.707158", \
                        "0.074948, 0.080022, 0.091860, 0.117194, 0.173696, 0.313657, 0.706910", \
                        "0.075300, 0.080320, 0.092090, 0.117360, 0.173860, 0.313770, 0.707190", \
                        "0.086780, 0.091690, 0.103250, 0.128110, 0.183690, 0.321460, 0.710720");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.190460, 0.198665, 0.217564, 0.258253, 0.349673, 0.585948, 1.255657", \
                        "0.194683, 0.202889, 0.221790, 0.262498, 0.354078, 0.589915, 1.259001", \
                        "0.203530, 0.211739, 0.230640, 0.271349, 0.362950, 0.599373, 1.267113", \
                        "0.223264, 0.231477, 0.250379, 0.291086, 0.382673, 0.619145, 1.288438", \
                        "0.266561, 0.274787, 0.293704, 0.334404, 0.425935, 0.662405, 1.332011", \
                        "0.342129, 0.350947, 0.371029, 0.413393, 0.506364, 0.743264, 1.413224", \
                        "0.446010, 0.456270, 0.479270, 0.525920, 0.623080, 0.861690, 1.531730");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036466, 0.042573, 0.058008, 0.097282, 0.206538, 0.533734, 1.498020", \
                        "0.036465, 0.042573, 0.058006, 0.097283, 0.206545, 0.533734, 1.498116", \
                        "0.036466, 0.042575, 0.058011, 0.097278, 0.206538, 0.533793, 1.498097", \
                        "0.036471, 0.042580, 0.058014, 0.097291, 0.206553, 0.533742, 1.498041", \
                        "0.036694, 0.042775, 0.058178, 0.097413, 0.206633, 0.533783, 1.498110", \
                        "0.040183, 0.046485, 0.062075, 0.101056, 0.208977, 0.534370, 1.498180", \
                        "0.049220, 0.056040, 0.072110, 0.110650, 0.215860, 0.537030, 1.498680");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.434559, 0.445363, 0.469545, 0.516471, 0.601336, 0.762424, 1.114227", \
                        "0.439896, 0.450702, 0.474896, 0.521854, 0.606939, 0.767595, 1.118831", \
                        "0.452083, 0.462900, 0.487112, 0.534078, 0.619218, 0.780721, 1.128693", \
                        "0.476636, 0.487472, 0.511696, 0.558659, 0.643806, 0.805263, 1.157658", \
                        "0.529716, 0.540561, 0.564784, 0.611740, 0.696861, 0.858301, 1.210241", \
                        "0.649994, 0.660844, 0.685074, 0.732014, 0.817114, 0.978624, 1.330824", \
                        "0.888920, 0.900620, 0.926690, 0.976720, 1.065860, 1.231490, 1.586000");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.074321, 0.079420, 0.091287, 0.116824, 0.173983, 0.314760, 0.708414", \
                        "0.074323, 0.079418, 0.091287, 0.116824, 0.173972, 0.314820, 0.708272", \
                        "0.074329, 0.079423, 0.091287, 0.116825, 0.173982, 0.314799, 0.708136", \
                        "0.074336, 0.079421, 0.091287, 0.116824, 0.173969, 0.314860, 0.708062", \
                        "0.074322, 0.079407, 0.091275, 0.116823, 0.173995, 0.314900, 0.708350", \
                        "0.074660, 0.079730, 0.091540, 0.117060, 0.174200, 0.314980, 0.708060", \
                        "0.085640, 0.090560, 0.102080, 0.127020, 0.183160, 0.321760, 0.711240");
            }
        }
        timing () {
            related_pin : "A3";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.190188, 0.198410, 0.217333, 0.258075, 0.349604, 0.585996, 1.255677", \
                        "0.194450, 0.202671, 0.221599, 0.262358, 0.354029, 0.589995, 1.259041", \
                        "0.203526, 0.211749, 0.230677, 0.271437, 0.363132, 0.599625, 1.267373", \
                        "0.223738, 0.231964, 0.250893, 0.291649, 0.383329, 0.619885, 1.289198", \
                        "0.267695, 0.275930, 0.294862, 0.335599, 0.427215, 0.663770, 1.333431", \
                        "0.343983, 0.352805, 0.372897, 0.415288, 0.508334, 0.745314, 1.415304", \
                        "0.448700, 0.458950, 0.481950, 0.528630, 0.625860, 0.864590, 1.534720");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036515, 0.042634, 0.058089, 0.097405, 0.206714, 0.533864, 1.498092", \
                        "0.036515, 0.042635, 0.058090, 0.097406, 0.206723, 0.533867, 1.498188", \
                        "0.036516, 0.042636, 0.058092, 0.097402, 0.206711, 0.533923, 1.498171", \
                        "0.036519, 0.042637, 0.058093, 0.097403, 0.206717, 0.533896, 1.498119", \
                        "0.036701, 0.042798, 0.058220, 0.097502, 0.206796, 0.533923, 1.498192", \
                        "0.040190, 0.046494, 0.062099, 0.101122, 0.209144, 0.534480, 1.498230", \
                        "0.049200, 0.055990, 0.072100, 0.110660, 0.216010, 0.537200, 1.498800");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.438292, 0.449127, 0.473408, 0.520461, 0.605454, 0.766707, 1.118727", \
                        "0.443584, 0.454429, 0.478719, 0.525799, 0.611022, 0.771850, 1.123321", \
                        "0.455930, 0.466785, 0.491083, 0.538173, 0.623454, 0.785080, 1.133553", \
                        "0.480779, 0.491652, 0.515955, 0.563041, 0.648332, 0.809972, 1.162738", \
                        "0.533686, 0.544568, 0.568869, 0.615945, 0.701209, 0.862831, 1.215031", \
                        "0.652944, 0.663824, 0.688124, 0.735174, 0.820414, 0.982084, 1.334484", \
                        "0.889160, 0.900900, 0.927050, 0.977200, 1.066480, 1.232310, 1.587030");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.074752, 0.079846, 0.091695, 0.117186, 0.174294, 0.315196, 0.708720", \
                        "0.074755, 0.079847, 0.091695, 0.117187, 0.174296, 0.315190, 0.708678", \
                        "0.074758, 0.079848, 0.091695, 0.117185, 0.174298, 0.315176, 0.708321", \
                        "0.074766, 0.079845, 0.091692, 0.117186, 0.174283, 0.315124, 0.708504", \
                        "0.074748, 0.079827, 0.091678, 0.117178, 0.174311, 0.315144, 0.708640", \
                        "0.075030, 0.080080, 0.091890, 0.117370, 0.174470, 0.315210, 0.708510", \
                        "0.086080, 0.090990, 0.102480, 0.127370, 0.183470, 0.322070, 0.711500");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S1) | (!A0&A1&!A2&!A3&!S1) | (!A0&A1&!A2&A3&!S1) | (!A0&A1&!A2&A3&S1) | (!A0&A1&A2&!A3&!S1) | (!A0&A1&A2&A3&!S1) | (A0&!A1&!A2&A3&S1) | (A0&A1&!A2&A3&S1)";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.177311, 0.185531, 0.204453, 0.245298, 0.281485, 0.337153, 0.573849, 1.243437", \
                        "0.181724, 0.189950, 0.208876, 0.249735, 0.285946, 0.341642, 0.578073, 1.247881", \
                        "0.191681, 0.199907, 0.218837, 0.259709, 0.295928, 0.351651, 0.588244, 1.257263", \
                        "0.214384, 0.222601, 0.241532, 0.282441, 0.318635, 0.374331, 0.610987, 1.280228", \
                        "0.262275, 0.270507, 0.289533, 0.330359, 0.366462, 0.422055, 0.658708, 1.328301", \
                        "0.296971, 0.305605, 0.325252, 0.366858, 0.403226, 0.458922, 0.695590, 1.365460", \
                        "0.337150, 0.346330, 0.367011, 0.409983, 0.447064, 0.503394, 0.740544, 1.410424", \
                        "0.379319, 0.389469, 0.412009, 0.457399, 0.495589, 0.552729, 0.790729, 1.460699", \
                        "0.417210, 0.428690, 0.454210, 0.503840, 0.543950, 0.602520, 0.841370, 1.511740");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036766, 0.042923, 0.058398, 0.097875, 0.138207, 0.207083, 0.534033, 1.498223", \
                        "0.036776, 0.042931, 0.058408, 0.097877, 0.138207, 0.207074, 0.534046, 1.498205", \
                        "0.036794, 0.042947, 0.058424, 0.097882, 0.138211, 0.207093, 0.534068, 1.498072", \
                        "0.036806, 0.042960, 0.058434, 0.097875, 0.138205, 0.207079, 0.534084, 1.498084", \
                        "0.037107, 0.043270, 0.058650, 0.097902, 0.138224, 0.207094, 0.534024, 1.498184", \
                        "0.039324, 0.045440, 0.060768, 0.099568, 0.139418, 0.207779, 0.534130, 1.498210", \
                        "0.042967, 0.049156, 0.064412, 0.102778, 0.142280, 0.210113, 0.534830, 1.498240", \
                        "0.049150, 0.055570, 0.070830, 0.108220, 0.146720, 0.213360, 0.536230, 1.498330", \
                        "0.057770, 0.064950, 0.081050, 0.117470, 0.154360, 0.218880, 0.537920, 1.499170");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.409525, 0.420311, 0.444440, 0.491235, 0.527358, 0.576033, 0.736821, 1.088597", \
                        "0.413986, 0.424775, 0.448913, 0.495728, 0.531884, 0.580577, 0.740940, 1.091741", \
                        "0.425613, 0.436414, 0.460544, 0.507362, 0.543530, 0.592260, 0.753176, 1.101813", \
                        "0.454422, 0.465219, 0.489341, 0.536139, 0.572301, 0.621035, 0.782142, 1.132998", \
                        "0.523969, 0.534767, 0.558895, 0.605677, 0.641823, 0.690542, 0.851721, 1.203191", \
                        "0.588998, 0.599802, 0.623930, 0.670720, 0.706860, 0.755580, 0.916800, 1.268460", \
                        "0.688594, 0.699394, 0.723524, 0.770304, 0.806454, 0.855184, 1.016474, 1.368374", \
                        "0.835919, 0.846959, 0.871469, 0.918689, 0.955029, 1.003929, 1.165529, 1.517759", \
                        "1.030210, 1.042210, 1.068830, 1.119510, 1.157950, 1.209010, 1.373970, 1.727450");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.073065, 0.078195, 0.090156, 0.115878, 0.138627, 0.173321, 0.314448, 0.708252", \
                        "0.073057, 0.078189, 0.090149, 0.115870, 0.138629, 0.173320, 0.314472, 0.708375", \
                        "0.073046, 0.078176, 0.090138, 0.115864, 0.138613, 0.173303, 0.314470, 0.708239", \
                        "0.073015, 0.078146, 0.090111, 0.115842, 0.138609, 0.173294, 0.314407, 0.708352", \
                        "0.073003, 0.078136, 0.090100, 0.115842, 0.138618, 0.173318, 0.314436, 0.708300", \
                        "0.073104, 0.078236, 0.090195, 0.115935, 0.138710, 0.173410, 0.314590, 0.708390", \
                        "0.073400, 0.078510, 0.090470, 0.116190, 0.138960, 0.173640, 0.314720, 0.708000", \
                        "0.077950, 0.082710, 0.093920, 0.118520, 0.140750, 0.174950, 0.315340, 0.708600", \
                        "0.091090, 0.095580, 0.106270, 0.129930, 0.151330, 0.184300, 0.320870, 0.710380");
            }
        }
        timing () {
            related_pin : "S0";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&A2&!A3&S1) | (!A0&A1&A2&!A3&S1) | (A0&!A1&!A2&!A3&!S1) | (A0&!A1&!A2&A3&!S1) | (A0&!A1&A2&!A3&!S1) | (A0&!A1&A2&!A3&S1) | (A0&!A1&A2&A3&!S1) | (A0&A1&A2&!A3&S1)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.281560, 0.289836, 0.308826, 0.349573, 0.440756, 0.676341, 1.345967", \
                        "0.286818, 0.295105, 0.314096, 0.354855, 0.446175, 0.681295, 1.350141", \
                        "0.299766, 0.308041, 0.327033, 0.367799, 0.459175, 0.694772, 1.362193", \
                        "0.330954, 0.339227, 0.358221, 0.398992, 0.490400, 0.726331, 1.395688", \
                        "0.400784, 0.409058, 0.428054, 0.468828, 0.560246, 0.796141, 1.465161", \
                        "0.523684, 0.531984, 0.551034, 0.591934, 0.683544, 0.919624, 1.589114", \
                        "0.718080, 0.726460, 0.745630, 0.786630, 0.878240, 1.114380, 1.784230");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036807, 0.042912, 0.058342, 0.097621, 0.206868, 0.533886, 1.498064", \
                        "0.036808, 0.042912, 0.058341, 0.097622, 0.206878, 0.533864, 1.497976", \
                        "0.036807, 0.042911, 0.058339, 0.097625, 0.206874, 0.533893, 1.498027", \
                        "0.036807, 0.042911, 0.058340, 0.097630, 0.206863, 0.533851, 1.497946", \
                        "0.036815, 0.042919, 0.058354, 0.097637, 0.206873, 0.533884, 1.498040", \
                        "0.037020, 0.043120, 0.058570, 0.097900, 0.207100, 0.533960, 1.498010", \
                        "0.037630, 0.043720, 0.059100, 0.098270, 0.207210, 0.534190, 1.498500");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.456637, 0.467582, 0.492047, 0.539351, 0.624760, 0.786588, 1.140917", \
                        "0.461760, 0.472710, 0.497179, 0.544503, 0.629986, 0.791423, 1.144971", \
                        "0.473212, 0.484166, 0.508631, 0.555965, 0.641504, 0.803275, 1.154953", \
                        "0.497634, 0.508587, 0.533049, 0.580378, 0.665933, 0.827637, 1.177158", \
                        "0.537947, 0.548898, 0.573352, 0.620675, 0.706240, 0.868181, 1.221201", \
                        "0.590694, 0.601694, 0.626254, 0.673754, 0.759494, 0.921534, 1.274414", \
                        "0.649360, 0.660260, 0.684610, 0.731810, 0.817260, 0.979200, 1.332320");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.076072, 0.081113, 0.092857, 0.118131, 0.174922, 0.315472, 0.708511", \
                        "0.076065, 0.081105, 0.092850, 0.118126, 0.174926, 0.315459, 0.708561", \
                        "0.076043, 0.081081, 0.092831, 0.118107, 0.174898, 0.315504, 0.708797", \
                        "0.075994, 0.081032, 0.092788, 0.118077, 0.174898, 0.315512, 0.708817", \
                        "0.075970, 0.081011, 0.092768, 0.118060, 0.174883, 0.315510, 0.708690", \
                        "0.076020, 0.081160, 0.093020, 0.118370, 0.175150, 0.315690, 0.708980", \
                        "0.074800, 0.079930, 0.091880, 0.117470, 0.174680, 0.315670, 0.709780");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "(!A0&!A1&!A2&A3&S0) | (!A0&!A1&A2&!A3&!S0) | (!A0&!A1&A2&A3&!S0) | (!A0&!A1&A2&A3&S0) | (!A0&A1&A2&!A3&!S0) | (!A0&A1&A2&A3&!S0) | (A0&!A1&!A2&A3&S0) | (A0&!A1&A2&A3&S0)";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.129257, 0.137443, 0.156301, 0.197019, 0.233088, 0.288524, 0.524664, 1.193577", \
                        "0.133924, 0.142108, 0.160971, 0.201705, 0.237807, 0.293317, 0.529142, 1.197961", \
                        "0.144587, 0.152772, 0.171637, 0.212366, 0.248466, 0.304003, 0.539967, 1.208193", \
                        "0.168384, 0.176558, 0.195390, 0.236009, 0.272032, 0.327537, 0.563855, 1.233548", \
                        "0.220612, 0.228769, 0.247588, 0.288060, 0.323980, 0.379402, 0.615720, 1.285501", \
                        "0.295889, 0.305432, 0.326294, 0.368717, 0.405465, 0.461634, 0.699084, 1.368714", \
                        "0.337579, 0.348399, 0.371979, 0.417349, 0.454999, 0.511629, 0.749499, 1.419769", \
                        "0.378850, 0.391060, 0.418040, 0.468770, 0.508410, 0.566160, 0.804070, 1.475190");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.036308, 0.042413, 0.057823, 0.097019, 0.137324, 0.206274, 0.533527, 1.497802", \
                        "0.036311, 0.042417, 0.057826, 0.097019, 0.137330, 0.206260, 0.533533, 1.497712", \
                        "0.036299, 0.042402, 0.057814, 0.097023, 0.137329, 0.206270, 0.533495, 1.497811", \
                        "0.036128, 0.042242, 0.057685, 0.096968, 0.137314, 0.206264, 0.533471, 1.497827", \
                        "0.037310, 0.043283, 0.058476, 0.097440, 0.137615, 0.206417, 0.533519, 1.497773", \
                        "0.047771, 0.053299, 0.066887, 0.103270, 0.142374, 0.210370, 0.535110, 1.497900", \
                        "0.056170, 0.062310, 0.076090, 0.110050, 0.147150, 0.213260, 0.536920, 1.498460", \
                        "0.066260, 0.073360, 0.088730, 0.121610, 0.156030, 0.218870, 0.538230, 1.499910");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.241189, 0.251770, 0.275583, 0.321867, 0.357518, 0.405461, 0.564340, 0.914125", \
                        "0.245937, 0.256519, 0.280329, 0.326646, 0.362343, 0.410336, 0.568858, 0.917522", \
                        "0.257136, 0.267718, 0.291483, 0.337758, 0.373460, 0.421490, 0.580538, 0.927036", \
                        "0.283400, 0.293950, 0.317640, 0.363783, 0.399431, 0.447445, 0.606548, 0.954828", \
                        "0.338817, 0.349220, 0.372601, 0.418306, 0.453759, 0.501639, 0.660816, 1.011021", \
                        "0.457274, 0.468214, 0.492484, 0.538634, 0.573864, 0.621324, 0.779924, 1.129724", \
                        "0.539569, 0.551949, 0.579529, 0.631339, 0.669429, 0.719149, 0.881069, 1.232149", \
                        "0.639820, 0.653710, 0.685030, 0.744350, 0.787550, 0.842130, 1.009970, 1.366120");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0202394, 0.0343400, 0.0988572, 0.2845877");
                values ("0.069549, 0.074848, 0.087083, 0.113056, 0.135918, 0.170691, 0.311771, 0.705762", \
                        "0.069528, 0.074826, 0.087064, 0.113041, 0.135902, 0.170682, 0.311800, 0.705893", \
                        "0.069389, 0.074692, 0.086947, 0.112956, 0.135848, 0.170628, 0.311774, 0.706040", \
                        "0.068913, 0.074242, 0.086555, 0.112697, 0.135651, 0.170484, 0.311597, 0.705944", \
                        "0.066875, 0.072351, 0.084985, 0.111636, 0.134849, 0.169877, 0.311368, 0.705797", \
                        "0.074491, 0.079388, 0.090480, 0.114140, 0.135830, 0.169890, 0.310940, 0.705400", \
                        "0.087980, 0.093580, 0.105860, 0.129290, 0.149140, 0.180580, 0.317050, 0.707550", \
                        "0.102370, 0.109070, 0.123790, 0.150410, 0.170320, 0.199440, 0.328810, 0.715560");
            }
        }
        timing () {
            related_pin : "S1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "(!A0&A1&!A2&!A3&S0) | (!A0&A1&A2&!A3&S0) | (A0&!A1&!A2&!A3&!S0) | (A0&!A1&!A2&A3&!S0) | (A0&A1&!A2&!A3&!S0) | (A0&A1&!A2&!A3&S0) | (A0&A1&!A2&A3&!S0) | (A0&A1&A2&!A3&S0)";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.165294, 0.173356, 0.191963, 0.232185, 0.323069, 0.558828, 1.227897", \
                        "0.170675, 0.178738, 0.197347, 0.237585, 0.328581, 0.564014, 1.232331", \
                        "0.184157, 0.192223, 0.210832, 0.251080, 0.342141, 0.578068, 1.244273", \
                        "0.215789, 0.223856, 0.242466, 0.282724, 0.373821, 0.609876, 1.278448", \
                        "0.277340, 0.285415, 0.304038, 0.344308, 0.435426, 0.671662, 1.341751", \
                        "0.372130, 0.380160, 0.398698, 0.438814, 0.529674, 0.765834, 1.436184", \
                        "0.519810, 0.527870, 0.546470, 0.586690, 0.677760, 0.913740, 1.583400");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.035873, 0.041933, 0.057274, 0.096509, 0.206059, 0.533567, 1.497794", \
                        "0.035873, 0.041935, 0.057277, 0.096509, 0.206048, 0.533569, 1.497736", \
                        "0.035873, 0.041936, 0.057278, 0.096513, 0.206061, 0.533561, 1.497870", \
                        "0.035880, 0.041941, 0.057283, 0.096516, 0.206036, 0.533608, 1.497783", \
                        "0.035904, 0.041961, 0.057306, 0.096545, 0.206073, 0.533601, 1.497883", \
                        "0.035763, 0.041826, 0.057152, 0.096344, 0.205752, 0.533560, 1.497830", \
                        "0.036330, 0.042320, 0.057650, 0.096830, 0.206130, 0.533130, 1.497520");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.234154, 0.244828, 0.268720, 0.315136, 0.399270, 0.560184, 0.910652", \
                        "0.239640, 0.250322, 0.274231, 0.320680, 0.404928, 0.564680, 0.914028", \
                        "0.251363, 0.262050, 0.285977, 0.332420, 0.416596, 0.577515, 0.922086", \
                        "0.273661, 0.284350, 0.308263, 0.354706, 0.438930, 0.599100, 0.946668", \
                        "0.318133, 0.328541, 0.351913, 0.397660, 0.481367, 0.641619, 0.991741", \
                        "0.375213, 0.384743, 0.406443, 0.449984, 0.531664, 0.690574, 1.041824", \
                        "0.398940, 0.408510, 0.430310, 0.474080, 0.556190, 0.715230, 1.065360");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0014394, 0.0041437, 0.0119287, 0.0343400, 0.0988572, 0.2845877");
                values ("0.070990, 0.076188, 0.088227, 0.114051, 0.171907, 0.313667, 0.707775", \
                        "0.070974, 0.076169, 0.088234, 0.114054, 0.171905, 0.313591, 0.707699", \
                        "0.070887, 0.076081, 0.088150, 0.113987, 0.171845, 0.313552, 0.707608", \
                        "0.070295, 0.075533, 0.087685, 0.113674, 0.171661, 0.313455, 0.707535", \
                        "0.065414, 0.071065, 0.084055, 0.111275, 0.170330, 0.312734, 0.707321", \
                        "0.060718, 0.066169, 0.079101, 0.106875, 0.166890, 0.310600, 0.706680", \
                        "0.061050, 0.066540, 0.079520, 0.107470, 0.167630, 0.310530, 0.704150");
            }
        }
    }
}
