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
        capacitance : 0.0021916;
        rise_capacitance : 0.0022662;
        fall_capacitance : 0.0021169;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.0021999;
        rise_capacitance : 0.0023084;
        fall_capacitance : 0.0020915;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.0022479;
        rise_capacitance : 0.0023819;
        fall_capacitance : 0.0021139;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.0022170;
        rise_capacitance : 0.0023732;
        fall_capacitance : 0.0020609;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("C1") {
        direction : "input";
        capacitance : 0.0022658;
        rise_capacitance : 0.0024856;
        fall_capacitance : 0.0020461;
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
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.217636, 0.230599, 0.257446, 0.312672, 0.426555, 0.662625, 0.863463, 1.161767", \
                        "0.221262, 0.234340, 0.261439, 0.317135, 0.431518, 0.667241, 0.868676, 1.167251", \
                        "0.231505, 0.244594, 0.271811, 0.327841, 0.442946, 0.680143, 0.881127, 1.178923", \
                        "0.256405, 0.269414, 0.296451, 0.352346, 0.467723, 0.705959, 0.908158, 1.207688", \
                        "0.278272, 0.291223, 0.318120, 0.373787, 0.488937, 0.727180, 0.929515, 1.229395", \
                        "0.309788, 0.322709, 0.349489, 0.404921, 0.519717, 0.757731, 0.960031, 1.259641", \
                        "0.410427, 0.425078, 0.454794, 0.514144, 0.630194, 0.867374, 1.069314, 1.366924", \
                        "0.482609, 0.499019, 0.532049, 0.597159, 0.723069, 0.964709, 1.166509, 1.461639", \
                        "0.573230, 0.592470, 0.630760, 0.704910, 0.844900, 1.106170, 1.312910, 1.604260");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.167206, 0.184232, 0.219766, 0.293741, 0.447664, 0.768074, 1.041221, 1.474060", \
                        "0.167225, 0.184243, 0.219772, 0.293743, 0.447666, 0.768049, 1.041151, 1.474075", \
                        "0.167254, 0.184257, 0.219785, 0.293742, 0.447666, 0.768060, 1.041172, 1.474032", \
                        "0.167287, 0.184296, 0.219805, 0.293745, 0.447663, 0.768031, 1.041231, 1.474041", \
                        "0.167394, 0.184393, 0.219857, 0.293770, 0.447666, 0.768000, 1.041210, 1.474046", \
                        "0.168670, 0.185396, 0.220443, 0.293952, 0.447680, 0.768015, 1.041130, 1.474038", \
                        "0.195744, 0.211818, 0.243907, 0.311814, 0.457515, 0.769520, 1.041280, 1.474070", \
                        "0.222950, 0.239460, 0.273390, 0.342530, 0.481910, 0.783390, 1.047730, 1.474740", \
                        "0.267070, 0.284180, 0.319170, 0.389970, 0.532250, 0.820710, 1.075230, 1.490700");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.045338, 0.049487, 0.057779, 0.074007, 0.105463, 0.167772, 0.219124, 0.292027", \
                        "0.050086, 0.054197, 0.062451, 0.078698, 0.110168, 0.171895, 0.223326, 0.296229", \
                        "0.061617, 0.065546, 0.073560, 0.089590, 0.121080, 0.182794, 0.233752, 0.306114", \
                        "0.089562, 0.093479, 0.101090, 0.115767, 0.146358, 0.207940, 0.258929, 0.331302", \
                        "0.109455, 0.114130, 0.123207, 0.140058, 0.170210, 0.231061, 0.282046, 0.354569", \
                        "0.132673, 0.138293, 0.149244, 0.169603, 0.205369, 0.266673, 0.317286, 0.389770", \
                        "0.187489, 0.195760, 0.211942, 0.242203, 0.295586, 0.384357, 0.446984, 0.525524", \
                        "0.216549, 0.226629, 0.246399, 0.283469, 0.349189, 0.458619, 0.535659, 0.631669", \
                        "0.242880, 0.255170, 0.279350, 0.324840, 0.405810, 0.541220, 0.636570, 0.755150");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.055321, 0.059976, 0.069444, 0.088471, 0.126642, 0.204084, 0.270067, 0.364873", \
                        "0.054518, 0.059247, 0.068845, 0.088014, 0.126252, 0.204165, 0.269680, 0.365166", \
                        "0.053065, 0.057609, 0.067055, 0.086690, 0.125665, 0.203792, 0.269605, 0.365309", \
                        "0.061001, 0.064607, 0.072333, 0.088996, 0.125013, 0.202814, 0.269481, 0.365166", \
                        "0.073173, 0.076881, 0.084010, 0.098343, 0.130640, 0.203778, 0.268963, 0.364708", \
                        "0.089372, 0.093616, 0.101908, 0.117562, 0.146609, 0.212102, 0.273040, 0.365463", \
                        "0.140370, 0.146447, 0.158166, 0.179778, 0.217845, 0.283719, 0.333529, 0.407807", \
                        "0.178643, 0.186155, 0.200585, 0.227019, 0.272880, 0.349810, 0.405870, 0.478290", \
                        "0.228840, 0.238230, 0.256260, 0.289060, 0.345370, 0.437800, 0.503220, 0.587250");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.237243, 0.249622, 0.275326, 0.328389, 0.437513, 0.664831, 0.859290, 1.150427", \
                        "0.241680, 0.254140, 0.279993, 0.333336, 0.443301, 0.669529, 0.864111, 1.155451", \
                        "0.253330, 0.265836, 0.291796, 0.345381, 0.455778, 0.683878, 0.877316, 1.167243", \
                        "0.279475, 0.291958, 0.317897, 0.371513, 0.482212, 0.711100, 0.905828, 1.198058", \
                        "0.333765, 0.346210, 0.372041, 0.425468, 0.535965, 0.764881, 0.959501, 1.251611", \
                        "0.439524, 0.453214, 0.481144, 0.537304, 0.648204, 0.876774, 1.071274, 1.361514", \
                        "0.516939, 0.532109, 0.562839, 0.624039, 0.743629, 0.975429, 1.169909, 1.457739", \
                        "0.615940, 0.633400, 0.668490, 0.737460, 0.869680, 1.119400, 1.318070, 1.602090");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.185007, 0.201468, 0.235820, 0.307292, 0.455987, 0.765477, 1.052852, 1.451805", \
                        "0.185010, 0.201471, 0.235824, 0.307294, 0.455999, 0.765515, 1.052819, 1.451866", \
                        "0.185008, 0.201471, 0.235827, 0.307302, 0.456002, 0.765450, 1.052823, 1.451913", \
                        "0.185009, 0.201473, 0.235834, 0.307299, 0.455984, 0.765482, 1.052767, 1.451898", \
                        "0.185583, 0.201942, 0.236099, 0.307388, 0.455987, 0.765495, 1.029400, 1.451726", \
                        "0.209434, 0.224599, 0.256051, 0.322655, 0.464396, 0.766650, 1.029280, 1.451730", \
                        "0.235840, 0.251810, 0.284600, 0.351430, 0.487140, 0.779700, 1.035590, 1.452560", \
                        "0.278190, 0.294750, 0.328680, 0.397360, 0.535360, 0.815630, 1.062110, 1.468040");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.051772, 0.055860, 0.064053, 0.080189, 0.111529, 0.173738, 0.225068, 0.297964", \
                        "0.056509, 0.060590, 0.068787, 0.084974, 0.116524, 0.177590, 0.228958, 0.301857", \
                        "0.066723, 0.070734, 0.078841, 0.094940, 0.126489, 0.188397, 0.240198, 0.310893", \
                        "0.090066, 0.094116, 0.102167, 0.117709, 0.148862, 0.210789, 0.262099, 0.334615", \
                        "0.130658, 0.135749, 0.145701, 0.164517, 0.198990, 0.261955, 0.313191, 0.386202", \
                        "0.187326, 0.194758, 0.209263, 0.236307, 0.284034, 0.364736, 0.424078, 0.502444", \
                        "0.218849, 0.227999, 0.245879, 0.279289, 0.338189, 0.436189, 0.505849, 0.595069", \
                        "0.248830, 0.260150, 0.282330, 0.323910, 0.397280, 0.518940, 0.604290, 0.711190");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.055416, 0.059980, 0.069312, 0.088217, 0.126388, 0.204119, 0.270142, 0.364964", \
                        "0.055024, 0.059612, 0.068977, 0.087949, 0.126156, 0.203775, 0.269892, 0.364843", \
                        "0.054134, 0.058668, 0.068093, 0.087289, 0.125744, 0.203751, 0.269919, 0.365246", \
                        "0.058376, 0.062377, 0.070802, 0.088469, 0.125581, 0.203233, 0.269421, 0.365086", \
                        "0.078748, 0.082680, 0.090641, 0.106555, 0.138517, 0.209099, 0.272205, 0.365768", \
                        "0.121230, 0.126191, 0.135977, 0.154734, 0.189846, 0.256333, 0.310817, 0.393103", \
                        "0.154742, 0.160675, 0.172323, 0.194280, 0.234040, 0.305690, 0.361960, 0.440260", \
                        "0.199700, 0.206990, 0.221190, 0.247660, 0.294680, 0.375810, 0.436660, 0.518610");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.190381, 0.203438, 0.230488, 0.286071, 0.400557, 0.637708, 0.839693, 1.133757", \
                        "0.193345, 0.206529, 0.233835, 0.289873, 0.404834, 0.641738, 0.844113, 1.138331", \
                        "0.202555, 0.215778, 0.243179, 0.299547, 0.415287, 0.653614, 0.855625, 1.148823", \
                        "0.226741, 0.239859, 0.267074, 0.323286, 0.439228, 0.678502, 0.881488, 1.175428", \
                        "0.248851, 0.261916, 0.288991, 0.344975, 0.460690, 0.700004, 0.903175, 1.197895", \
                        "0.282196, 0.295247, 0.322241, 0.378027, 0.493422, 0.732512, 0.935711, 1.230441", \
                        "0.390924, 0.406981, 0.439054, 0.501624, 0.620154, 0.858884, 1.061874, 1.356234", \
                        "0.469909, 0.488939, 0.526439, 0.597929, 0.730609, 0.975509, 1.178629, 1.472799", \
                        "0.568090, 0.591460, 0.637210, 0.722950, 0.876690, 1.148320, 1.356270, 1.650650");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.169089, 0.186232, 0.222075, 0.296751, 0.452325, 0.776455, 1.052822, 1.473960", \
                        "0.169099, 0.186240, 0.222079, 0.296757, 0.452324, 0.776382, 1.052843, 1.474024", \
                        "0.169100, 0.186251, 0.222083, 0.296755, 0.452332, 0.776410, 1.052845, 1.474075", \
                        "0.169125, 0.186285, 0.222100, 0.296755, 0.452318, 0.776379, 1.052738, 1.474077", \
                        "0.169414, 0.186512, 0.222232, 0.296806, 0.452342, 0.776401, 1.052857, 1.474080", \
                        "0.174364, 0.190622, 0.224782, 0.297356, 0.452379, 0.776394, 1.052852, 1.473901", \
                        "0.216350, 0.231955, 0.262687, 0.326687, 0.468270, 0.778950, 1.052900, 1.474080", \
                        "0.257160, 0.273320, 0.306140, 0.372090, 0.503240, 0.797370, 1.061170, 1.474550", \
                        "0.317030, 0.334700, 0.370090, 0.439480, 0.574720, 0.847460, 1.095900, 1.493710");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.042478, 0.045874, 0.052772, 0.066630, 0.094630, 0.152519, 0.201300, 0.271548", \
                        "0.047077, 0.050483, 0.057409, 0.071370, 0.099428, 0.156778, 0.205684, 0.275907", \
                        "0.057811, 0.061190, 0.068104, 0.082105, 0.110357, 0.167785, 0.216244, 0.285975", \
                        "0.081625, 0.085553, 0.093176, 0.107261, 0.135371, 0.193037, 0.241582, 0.311156", \
                        "0.097106, 0.101923, 0.111260, 0.128499, 0.158585, 0.216041, 0.264749, 0.334642", \
                        "0.114334, 0.120280, 0.131806, 0.153065, 0.190005, 0.251259, 0.299814, 0.369667", \
                        "0.150861, 0.159961, 0.177654, 0.210376, 0.267150, 0.359662, 0.423954, 0.503774", \
                        "0.166549, 0.177809, 0.199719, 0.240339, 0.310959, 0.425889, 0.505519, 0.603819", \
                        "0.175640, 0.189560, 0.216690, 0.267080, 0.354870, 0.497950, 0.596950, 0.718800");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.049622, 0.053583, 0.061885, 0.079295, 0.115784, 0.191702, 0.256970, 0.350902", \
                        "0.049383, 0.053390, 0.061755, 0.079253, 0.115731, 0.191792, 0.256881, 0.350635", \
                        "0.049041, 0.052922, 0.061174, 0.078893, 0.115569, 0.191592, 0.256946, 0.350270", \
                        "0.059394, 0.062466, 0.069144, 0.083978, 0.117247, 0.191656, 0.256607, 0.350282", \
                        "0.072366, 0.075730, 0.082497, 0.095571, 0.125168, 0.194303, 0.256821, 0.350763", \
                        "0.090020, 0.093839, 0.101481, 0.116289, 0.143967, 0.205567, 0.263425, 0.352211", \
                        "0.146245, 0.151676, 0.162352, 0.182486, 0.218948, 0.282931, 0.330913, 0.402821", \
                        "0.188666, 0.195368, 0.208450, 0.232975, 0.276519, 0.350810, 0.405270, 0.476540", \
                        "0.244590, 0.252930, 0.269200, 0.299470, 0.352660, 0.441420, 0.505160, 0.587280");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.210961, 0.223337, 0.249033, 0.302125, 0.411310, 0.638569, 0.832915, 1.118737", \
                        "0.214802, 0.227254, 0.253104, 0.306433, 0.416333, 0.642577, 0.836827, 1.122681", \
                        "0.225603, 0.238104, 0.264055, 0.317627, 0.428031, 0.656076, 0.849409, 1.133593", \
                        "0.252150, 0.264624, 0.290554, 0.344147, 0.454788, 0.683555, 0.877883, 1.162968", \
                        "0.312196, 0.324650, 0.350494, 0.403935, 0.514426, 0.743258, 0.937801, 1.223641", \
                        "0.438654, 0.453264, 0.482644, 0.540514, 0.651884, 0.880814, 1.075394, 1.360954", \
                        "0.533029, 0.550219, 0.584419, 0.650519, 0.774609, 1.006919, 1.201749, 1.487129", \
                        "0.652260, 0.673340, 0.715020, 0.794320, 0.938720, 1.195760, 1.393420, 1.678880");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.185005, 0.201466, 0.235820, 0.307291, 0.455991, 0.765516, 1.029393, 1.435576", \
                        "0.185005, 0.201466, 0.235821, 0.307297, 0.455999, 0.765518, 1.029376, 1.435599", \
                        "0.185000, 0.201465, 0.235824, 0.307300, 0.455999, 0.765531, 1.029384, 1.435532", \
                        "0.184996, 0.201463, 0.235828, 0.307293, 0.455984, 0.765529, 1.029281, 1.435558", \
                        "0.187424, 0.203282, 0.236557, 0.307474, 0.456009, 0.765529, 1.029402, 1.435443", \
                        "0.226064, 0.240027, 0.269057, 0.331730, 0.468334, 0.766680, 1.029360, 1.435600", \
                        "0.267800, 0.283080, 0.314060, 0.376170, 0.501420, 0.783120, 1.035670, 1.435600", \
                        "0.329620, 0.346350, 0.379880, 0.445660, 0.573340, 0.832520, 1.069360, 1.452470");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.047365, 0.050757, 0.057646, 0.071533, 0.099538, 0.157399, 0.206216, 0.276435", \
                        "0.052027, 0.055431, 0.062359, 0.076356, 0.104544, 0.161398, 0.210262, 0.280511", \
                        "0.061634, 0.065044, 0.071995, 0.086033, 0.114375, 0.172044, 0.221393, 0.289409", \
                        "0.081819, 0.085597, 0.093105, 0.107604, 0.136097, 0.194066, 0.242873, 0.312664", \
                        "0.113453, 0.118678, 0.128848, 0.147838, 0.182095, 0.243666, 0.292980, 0.363439", \
                        "0.151151, 0.159262, 0.175005, 0.204056, 0.254447, 0.337544, 0.397411, 0.475624", \
                        "0.167619, 0.177839, 0.197669, 0.234259, 0.297499, 0.400109, 0.471729, 0.562049", \
                        "0.177070, 0.189990, 0.215060, 0.261310, 0.341150, 0.469900, 0.558630, 0.668090");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.049595, 0.053559, 0.061874, 0.079276, 0.115648, 0.191912, 0.256862, 0.350922", \
                        "0.049511, 0.053489, 0.061811, 0.079283, 0.115746, 0.191655, 0.256967, 0.350858", \
                        "0.049349, 0.053264, 0.061575, 0.079128, 0.115732, 0.191833, 0.256957, 0.350242", \
                        "0.055187, 0.058617, 0.066040, 0.082097, 0.116866, 0.191797, 0.256710, 0.350405", \
                        "0.077424, 0.081009, 0.088359, 0.103286, 0.133544, 0.200836, 0.261454, 0.352266", \
                        "0.124057, 0.128592, 0.137662, 0.155295, 0.188888, 0.253026, 0.305458, 0.384426", \
                        "0.161000, 0.166408, 0.177116, 0.197674, 0.235620, 0.304660, 0.359410, 0.435040", \
                        "0.210780, 0.217350, 0.230320, 0.254930, 0.299480, 0.377640, 0.436280, 0.516350");
            }
        }
        timing () {
            related_pin : "C1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.155466, 0.168027, 0.194004, 0.247498, 0.357242, 0.585105, 0.780967, 1.072357", \
                        "0.158278, 0.170911, 0.197052, 0.250851, 0.361370, 0.588357, 0.784295, 1.075921", \
                        "0.167256, 0.179876, 0.206040, 0.260003, 0.371020, 0.599763, 0.794859, 1.085183", \
                        "0.191804, 0.204301, 0.230285, 0.284023, 0.395001, 0.624332, 0.820485, 1.112128", \
                        "0.215700, 0.228115, 0.253917, 0.307396, 0.418078, 0.647276, 0.843765, 1.135805", \
                        "0.253398, 0.265433, 0.290831, 0.343913, 0.454111, 0.682859, 0.879661, 1.171771", \
                        "0.311209, 0.324018, 0.349451, 0.400594, 0.510020, 0.737970, 0.935110, 1.227000", \
                        "0.383661, 0.399093, 0.429630, 0.487844, 0.596384, 0.823074, 1.020694, 1.312044", \
                        "0.473629, 0.492369, 0.529409, 0.599739, 0.726639, 0.954189, 1.152489, 1.442839", \
                        "0.585930, 0.608620, 0.653530, 0.738880, 0.892480, 1.154080, 1.355070, 1.643880");
            }
            rise_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.184434, 0.201038, 0.235576, 0.307226, 0.455979, 0.765503, 1.052850, 1.451863", \
                        "0.184294, 0.200935, 0.235521, 0.307207, 0.455982, 0.765516, 1.052777, 1.451889", \
                        "0.183847, 0.200601, 0.235339, 0.307157, 0.455958, 0.765522, 1.052794, 1.451860", \
                        "0.180878, 0.198356, 0.234086, 0.306773, 0.455957, 0.765499, 1.052834, 1.451852", \
                        "0.179983, 0.196525, 0.231356, 0.305343, 0.455842, 0.765503, 1.052829, 1.451883", \
                        "0.187167, 0.202501, 0.234954, 0.304381, 0.454601, 0.765530, 1.052841, 1.451790", \
                        "0.207563, 0.221612, 0.251314, 0.315223, 0.455681, 0.765233, 1.052840, 1.451833", \
                        "0.242250, 0.257934, 0.288110, 0.346446, 0.474992, 0.766110, 1.052120, 1.451870", \
                        "0.287530, 0.305000, 0.339440, 0.405090, 0.525660, 0.792330, 1.061740, 1.451320", \
                        "0.347810, 0.368260, 0.408170, 0.482950, 0.617840, 0.865550, 1.114520, 1.476200");
            }
            cell_fall ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.022513, 0.024527, 0.028655, 0.037004, 0.054331, 0.090737, 0.121750, 0.166698", \
                        "0.027465, 0.029506, 0.033684, 0.042228, 0.059507, 0.095728, 0.126554, 0.171557", \
                        "0.038478, 0.040879, 0.045367, 0.053963, 0.071580, 0.107457, 0.138148, 0.182386", \
                        "0.054205, 0.057987, 0.065100, 0.077681, 0.098532, 0.135063, 0.165590, 0.210005", \
                        "0.063266, 0.068027, 0.076995, 0.092848, 0.118979, 0.159726, 0.190564, 0.235213", \
                        "0.072515, 0.078515, 0.089830, 0.109813, 0.142736, 0.193773, 0.228318, 0.272908", \
                        "0.080984, 0.088546, 0.102804, 0.128044, 0.169553, 0.233650, 0.276801, 0.329197", \
                        "0.086979, 0.096492, 0.114445, 0.146257, 0.198583, 0.279362, 0.333600, 0.399013", \
                        "0.087564, 0.099525, 0.122097, 0.162179, 0.228189, 0.330029, 0.398159, 0.480309", \
                        "0.077830, 0.092820, 0.121260, 0.171640, 0.254790, 0.383320, 0.469170, 0.572520");
            }
            fall_transition ("delay_10x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0010429, 0.0021753, 0.0045374, 0.0094641, 0.0197405, 0.0285100, 0.0411752");
                values ("0.026956, 0.029629, 0.035177, 0.046677, 0.070438, 0.119407, 0.161110, 0.220928", \
                        "0.026969, 0.029611, 0.035163, 0.046691, 0.070379, 0.119542, 0.161140, 0.221182", \
                        "0.031533, 0.033542, 0.037996, 0.048037, 0.070491, 0.119441, 0.161191, 0.221218", \
                        "0.048948, 0.050710, 0.054335, 0.061655, 0.079221, 0.121337, 0.161543, 0.221302", \
                        "0.063072, 0.065054, 0.069168, 0.077419, 0.093292, 0.130984, 0.167191, 0.223217", \
                        "0.082083, 0.084366, 0.089095, 0.098654, 0.116909, 0.150624, 0.182449, 0.233189", \
                        "0.107511, 0.110189, 0.115751, 0.126922, 0.148183, 0.186348, 0.214305, 0.257450", \
                        "0.141432, 0.144624, 0.151261, 0.164638, 0.189910, 0.234842, 0.267550, 0.309621", \
                        "0.186786, 0.190616, 0.198630, 0.214774, 0.245322, 0.298820, 0.338220, 0.388360", \
                        "0.247750, 0.252390, 0.262100, 0.281760, 0.318990, 0.383990, 0.431090, 0.490270");
            }
        }
    }
}
