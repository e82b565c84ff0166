/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__ebufn_8.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__ebufn_8") {
    area : 26.275200;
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
        capacitance : 0.0044958;
        rise_capacitance : 0.0047221;
        fall_capacitance : 0.0042694;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("TE_B") {
        direction : "input";
        capacitance : 0.0107989;
        rise_capacitance : 0.0110689;
        fall_capacitance : 0.0105289;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Z") {
        direction : "output";
        function : "(A)";
        three_state : "(TE_B)";
        capacitance : 0.0144361;
        max_capacitance : 0.4225365;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.063495, 0.066121, 0.073740, 0.095988, 0.160869, 0.352078, 0.927739", \
                        "0.067733, 0.070344, 0.077936, 0.100144, 0.165075, 0.356217, 0.932144", \
                        "0.077767, 0.080316, 0.087799, 0.109670, 0.174387, 0.365840, 0.941123", \
                        "0.096723, 0.099206, 0.106495, 0.127727, 0.191823, 0.383980, 0.960538", \
                        "0.108184, 0.110673, 0.117923, 0.138951, 0.202606, 0.394774, 0.972425", \
                        "0.119999, 0.122568, 0.129917, 0.150792, 0.213865, 0.405880, 0.983101", \
                        "0.137642, 0.140783, 0.149357, 0.171110, 0.232776, 0.423580, 1.001554", \
                        "0.137556, 0.141054, 0.150671, 0.174339, 0.235789, 0.425379, 1.003229", \
                        "0.124930, 0.128740, 0.139440, 0.166000, 0.228900, 0.416980, 0.994120");
            }
            rise_transition ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.029084, 0.032092, 0.041452, 0.070947, 0.161688, 0.431799, 1.246836", \
                        "0.029094, 0.032104, 0.041459, 0.070956, 0.161695, 0.431788, 1.246887", \
                        "0.029155, 0.032163, 0.041524, 0.070988, 0.161676, 0.431857, 1.247009", \
                        "0.030455, 0.033350, 0.042427, 0.071365, 0.161689, 0.431808, 1.246848", \
                        "0.031989, 0.034768, 0.043586, 0.072106, 0.161855, 0.431842, 1.247044", \
                        "0.034766, 0.037353, 0.045617, 0.073087, 0.162175, 0.431930, 1.247062", \
                        "0.044357, 0.046955, 0.054465, 0.078558, 0.163374, 0.432389, 1.247140", \
                        "0.050603, 0.053480, 0.061664, 0.084687, 0.165220, 0.432650, 1.247330", \
                        "0.058570, 0.061630, 0.070520, 0.094230, 0.169680, 0.433220, 1.247730");
            }
            cell_fall ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.098593, 0.100337, 0.105291, 0.117490, 0.144610, 0.209884, 0.397274", \
                        "0.103225, 0.104968, 0.109919, 0.122131, 0.149340, 0.214292, 0.401590", \
                        "0.114715, 0.116467, 0.121387, 0.133573, 0.160804, 0.226139, 0.412391", \
                        "0.142377, 0.144139, 0.149042, 0.161186, 0.188415, 0.254075, 0.441797", \
                        "0.167770, 0.169511, 0.174381, 0.186483, 0.213731, 0.279428, 0.466087", \
                        "0.201657, 0.203506, 0.208689, 0.221506, 0.249514, 0.315568, 0.503308", \
                        "0.297728, 0.299895, 0.305957, 0.321319, 0.354028, 0.423390, 0.611854", \
                        "0.365779, 0.368109, 0.374689, 0.391509, 0.427949, 0.500939, 0.689719", \
                        "0.454310, 0.456830, 0.463950, 0.482290, 0.522910, 0.601610, 0.791630");
            }
            fall_transition ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.025364, 0.026500, 0.029747, 0.038747, 0.065639, 0.150920, 0.422170", \
                        "0.025364, 0.026502, 0.029748, 0.038743, 0.065649, 0.150826, 0.422118", \
                        "0.025368, 0.026498, 0.029749, 0.038756, 0.065607, 0.150923, 0.422466", \
                        "0.025375, 0.026509, 0.029784, 0.038853, 0.065749, 0.150856, 0.422233", \
                        "0.026114, 0.027228, 0.030436, 0.039404, 0.066104, 0.151025, 0.422216", \
                        "0.029872, 0.030981, 0.034183, 0.042864, 0.068187, 0.151790, 0.422458", \
                        "0.041416, 0.042605, 0.046152, 0.055679, 0.079770, 0.158090, 0.424475", \
                        "0.049330, 0.050540, 0.054290, 0.064600, 0.089280, 0.164400, 0.426430", \
                        "0.058800, 0.060060, 0.063940, 0.075040, 0.101450, 0.173750, 0.428790");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "negative_unate";
            timing_type : "three_state_enable";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0394118, 0.0581046, 0.1479319, 0.4225365");
                values ("0.051259, 0.053968, 0.061763, 0.083104, 0.106238, 0.146068, 0.334837, 0.909032", \
                        "0.056109, 0.058829, 0.066642, 0.088033, 0.111197, 0.151081, 0.339514, 0.913652", \
                        "0.067266, 0.070032, 0.077952, 0.099462, 0.122667, 0.162593, 0.351381, 0.924390", \
                        "0.087752, 0.090919, 0.099991, 0.123169, 0.146686, 0.186711, 0.375614, 0.949718", \
                        "0.121651, 0.125907, 0.137831, 0.167782, 0.195855, 0.239782, 0.430104, 1.004511", \
                        "0.169734, 0.176409, 0.194878, 0.240340, 0.280360, 0.338475, 0.553044, 1.129654", \
                        "0.196909, 0.205509, 0.229199, 0.287339, 0.337679, 0.409169, 0.655199, 1.243329", \
                        "0.222460, 0.233730, 0.264640, 0.339860, 0.404550, 0.494820, 0.789890, 1.414430");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0394118, 0.0581046, 0.1479319, 0.4225365");
                values ("0.035956, 0.038837, 0.048082, 0.077026, 0.109090, 0.165312, 0.432693, 1.247047", \
                        "0.036071, 0.038957, 0.048210, 0.077135, 0.109180, 0.165396, 0.432695, 1.247057", \
                        "0.036638, 0.039482, 0.048642, 0.077395, 0.109324, 0.165455, 0.432717, 1.247079", \
                        "0.042771, 0.045232, 0.053472, 0.080540, 0.111155, 0.165898, 0.432699, 1.247073", \
                        "0.059698, 0.062398, 0.071011, 0.097804, 0.125930, 0.175763, 0.433189, 1.246869", \
                        "0.099458, 0.102570, 0.112289, 0.141735, 0.171824, 0.220840, 0.454233, 1.247140", \
                        "0.133752, 0.137370, 0.148100, 0.180490, 0.212980, 0.264360, 0.491440, 1.252680", \
                        "0.182120, 0.186770, 0.199220, 0.235710, 0.271950, 0.328050, 0.560110, 1.279970");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0394118, 0.0581046, 0.1479319, 0.4225365");
                values ("0.092939, 0.094738, 0.099572, 0.111425, 0.122387, 0.139188, 0.208224, 0.400513", \
                        "0.097364, 0.099152, 0.103996, 0.115869, 0.126850, 0.143751, 0.212607, 0.404568", \
                        "0.108919, 0.110707, 0.115546, 0.127420, 0.138412, 0.155346, 0.224469, 0.416937", \
                        "0.137117, 0.138893, 0.143729, 0.155584, 0.166574, 0.183522, 0.252794, 0.444146", \
                        "0.193182, 0.195197, 0.200629, 0.213554, 0.225076, 0.242479, 0.312338, 0.503940", \
                        "0.280496, 0.283024, 0.289790, 0.305710, 0.319330, 0.338804, 0.412156, 0.605694", \
                        "0.341689, 0.344529, 0.352149, 0.370009, 0.385199, 0.406499, 0.483069, 0.678469", \
                        "0.421150, 0.424350, 0.432930, 0.452980, 0.469980, 0.493600, 0.574730, 0.772790");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0394118, 0.0581046, 0.1479319, 0.4225365");
                values ("0.021716, 0.022938, 0.026625, 0.037268, 0.048506, 0.067593, 0.156029, 0.426318", \
                        "0.021699, 0.022928, 0.026613, 0.037272, 0.048525, 0.067572, 0.155992, 0.426473", \
                        "0.021665, 0.022894, 0.026591, 0.037271, 0.048556, 0.067613, 0.156097, 0.426248", \
                        "0.021659, 0.022891, 0.026577, 0.037264, 0.048564, 0.067659, 0.156036, 0.425955", \
                        "0.026129, 0.027194, 0.030472, 0.040349, 0.051047, 0.069384, 0.156624, 0.426338", \
                        "0.036356, 0.037283, 0.040266, 0.049560, 0.059644, 0.076930, 0.161062, 0.428119", \
                        "0.043530, 0.044350, 0.047200, 0.056370, 0.066300, 0.083250, 0.165190, 0.429710", \
                        "0.052190, 0.052900, 0.055530, 0.064660, 0.074640, 0.091480, 0.171590, 0.431900");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "positive_unate";
            timing_type : "three_state_disable";
            cell_rise ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.071316, 0.072969, 0.077818, 0.091304, 0.127260, 0.229452, 0.537815", \
                        "0.074960, 0.076600, 0.081405, 0.094803, 0.130815, 0.232853, 0.540064", \
                        "0.084271, 0.085863, 0.090530, 0.103619, 0.139539, 0.242139, 0.549563", \
                        "0.100133, 0.101672, 0.106363, 0.119598, 0.155512, 0.258438, 0.566168", \
                        "0.109704, 0.111367, 0.116132, 0.129034, 0.164357, 0.267542, 0.578434", \
                        "0.118415, 0.120087, 0.125106, 0.138775, 0.174029, 0.276270, 0.583173", \
                        "0.132472, 0.133779, 0.137772, 0.150209, 0.187248, 0.287712, 0.592344", \
                        "0.132231, 0.133464, 0.137170, 0.148441, 0.184229, 0.284909, 0.589229", \
                        "0.120150, 0.121340, 0.124940, 0.135540, 0.168690, 0.269710, 0.573150");
            }
            rise_transition ("scalar") {
                values ("0");
            }
            cell_fall ("delay_9x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0149361, 0.0159646, 0.0191088, 0.0287207, 0.0581046, 0.1479319, 0.4225365");
                values ("0.056131, 0.058007, 0.063516, 0.078842, 0.119958, 0.234575, 0.572685", \
                        "0.053790, 0.055474, 0.060621, 0.075591, 0.116536, 0.231467, 0.570378", \
                        "0.051276, 0.052806, 0.057139, 0.069360, 0.108616, 0.223090, 0.565269", \
                        "0.027302, 0.029224, 0.034916, 0.050982, 0.092333, 0.204896, 0.543399", \
                        "0.011110, 0.012885, 0.018163, 0.033413, 0.075791, 0.189982, 0.527116", \
                        "-0.011147, -0.009345, -0.004030, 0.010924, 0.051793, 0.165664, 0.503496", \
                        "-0.100860, -0.098737, -0.092461, -0.074846, -0.029441, 0.083878, 0.416830", \
                        "-0.187184, -0.184852, -0.177932, -0.158353, -0.107528, 0.014011, 0.340539", \
                        "-0.321458, -0.318908, -0.311294, -0.289555, -0.232390, -0.096180, 0.232240");
            }
            fall_transition ("scalar") {
                values ("0");
            }
        }
    }
}
