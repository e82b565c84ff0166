/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__ebufn_8.spice, corner tt_025C_1v80 */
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
        capacitance : 0.0043425;
        rise_capacitance : 0.0045378;
        fall_capacitance : 0.0041472;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("TE_B") {
        direction : "input";
        capacitance : 0.0106355;
        rise_capacitance : 0.0108471;
        fall_capacitance : 0.0104239;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Z") {
        direction : "output";
        function : "(A)";
        three_state : "(TE_B)";
        capacitance : 0.0145683;
        max_capacitance : 0.4226687;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.085420, 0.088600, 0.097911, 0.124844, 0.203227, 0.434436, 1.131457", \
                        "0.090251, 0.093444, 0.102749, 0.129674, 0.208147, 0.439142, 1.135881", \
                        "0.101723, 0.104918, 0.114154, 0.140906, 0.219289, 0.450729, 1.146723", \
                        "0.127687, 0.130760, 0.139747, 0.165891, 0.243853, 0.475936, 1.170458", \
                        "0.170425, 0.173539, 0.182557, 0.208351, 0.285431, 0.517826, 1.216311", \
                        "0.225793, 0.229296, 0.239033, 0.265237, 0.341116, 0.572864, 1.271794", \
                        "0.254709, 0.258679, 0.269489, 0.296849, 0.372289, 0.603009, 1.302059", \
                        "0.279920, 0.284460, 0.296810, 0.326790, 0.402530, 0.631840, 1.330820");
            }
            rise_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.036260, 0.039832, 0.050932, 0.085872, 0.193368, 0.513046, 1.477402", \
                        "0.036260, 0.039832, 0.050934, 0.085865, 0.193368, 0.513027, 1.477308", \
                        "0.036291, 0.039866, 0.050967, 0.085884, 0.193369, 0.513081, 1.477425", \
                        "0.036635, 0.040189, 0.051239, 0.086012, 0.193376, 0.513089, 1.477445", \
                        "0.040255, 0.043599, 0.054072, 0.087689, 0.193676, 0.513055, 1.477430", \
                        "0.049425, 0.052357, 0.061582, 0.092166, 0.195056, 0.513582, 1.477430", \
                        "0.057220, 0.060150, 0.068930, 0.097270, 0.196560, 0.514090, 1.477710", \
                        "0.067050, 0.070250, 0.079290, 0.105890, 0.199670, 0.514610, 1.478110");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.119098, 0.121318, 0.127490, 0.142801, 0.177773, 0.264880, 0.520795", \
                        "0.124498, 0.126715, 0.132899, 0.148233, 0.183340, 0.270041, 0.525201", \
                        "0.137581, 0.139774, 0.145968, 0.161283, 0.196440, 0.283579, 0.536767", \
                        "0.168646, 0.170882, 0.177044, 0.192318, 0.227489, 0.314931, 0.570604", \
                        "0.239848, 0.242061, 0.248220, 0.263486, 0.298795, 0.386632, 0.642218", \
                        "0.365276, 0.368006, 0.375486, 0.393519, 0.432256, 0.522634, 0.779354", \
                        "0.453439, 0.456489, 0.464899, 0.485259, 0.527689, 0.620609, 0.878009", \
                        "0.564470, 0.567870, 0.577320, 0.600420, 0.648230, 0.745580, 1.003500");
            }
            fall_transition ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.029860, 0.031272, 0.035374, 0.047400, 0.083801, 0.198535, 0.562957", \
                        "0.029861, 0.031272, 0.035377, 0.047399, 0.083776, 0.198592, 0.562835", \
                        "0.029867, 0.031261, 0.035380, 0.047414, 0.083822, 0.198589, 0.562527", \
                        "0.029867, 0.031275, 0.035408, 0.047474, 0.083869, 0.198504, 0.562955", \
                        "0.031801, 0.033125, 0.037095, 0.048763, 0.084601, 0.198940, 0.563166", \
                        "0.044339, 0.045777, 0.049844, 0.060806, 0.093523, 0.203250, 0.563630", \
                        "0.053710, 0.055290, 0.059710, 0.071180, 0.102370, 0.208210, 0.564950", \
                        "0.065410, 0.067150, 0.072110, 0.084660, 0.115570, 0.215970, 0.567730");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "negative_unate";
            timing_type : "three_state_enable";
            cell_rise ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0395440, 0.0582368, 0.1480641, 0.4226687");
                values ("0.064588, 0.067940, 0.077436, 0.103466, 0.131620, 0.179991, 0.408607, 1.103647", \
                        "0.069908, 0.073271, 0.082788, 0.108879, 0.137069, 0.185470, 0.413541, 1.108591", \
                        "0.082743, 0.086128, 0.095703, 0.121874, 0.150112, 0.198561, 0.427060, 1.120873", \
                        "0.108510, 0.112098, 0.122299, 0.148977, 0.177253, 0.225732, 0.454460, 1.149768", \
                        "0.153168, 0.157609, 0.170238, 0.202934, 0.234362, 0.284284, 0.513524, 1.208631", \
                        "0.225566, 0.232286, 0.251024, 0.297913, 0.340021, 0.403189, 0.647784, 1.344024", \
                        "0.272279, 0.280979, 0.305129, 0.365019, 0.417499, 0.493229, 0.766969, 1.467369", \
                        "0.324190, 0.335680, 0.367470, 0.445760, 0.513370, 0.608460, 0.928790, 1.653890");
            }
            rise_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0395440, 0.0582368, 0.1480641, 0.4226687");
                values ("0.044847, 0.048280, 0.059212, 0.093321, 0.131186, 0.197703, 0.513981, 1.477488", \
                        "0.044980, 0.048415, 0.059349, 0.093441, 0.131296, 0.197789, 0.513934, 1.477403", \
                        "0.045158, 0.048591, 0.059519, 0.093577, 0.131382, 0.197840, 0.513975, 1.477381", \
                        "0.048164, 0.051335, 0.061654, 0.094692, 0.131866, 0.197824, 0.513962, 1.477423", \
                        "0.062134, 0.065462, 0.075725, 0.107085, 0.141448, 0.203063, 0.513999, 1.477511", \
                        "0.096621, 0.100590, 0.112140, 0.146906, 0.182636, 0.241047, 0.526160, 1.477420", \
                        "0.129120, 0.133560, 0.146370, 0.184190, 0.222050, 0.282280, 0.554690, 1.478020", \
                        "0.177130, 0.182340, 0.197050, 0.239540, 0.281020, 0.345000, 0.616820, 1.494000");
            }
            cell_fall ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0395440, 0.0582368, 0.1480641, 0.4226687");
                values ("0.117103, 0.119328, 0.125386, 0.140713, 0.155190, 0.177597, 0.270464, 0.532524", \
                        "0.122197, 0.124404, 0.130469, 0.145822, 0.160324, 0.182812, 0.275350, 0.537655", \
                        "0.135145, 0.137335, 0.143397, 0.158764, 0.173283, 0.195810, 0.288690, 0.549622", \
                        "0.166578, 0.168767, 0.174816, 0.190170, 0.204696, 0.227248, 0.320379, 0.581583", \
                        "0.236456, 0.238733, 0.244977, 0.260546, 0.275161, 0.297804, 0.391101, 0.651847", \
                        "0.354166, 0.356983, 0.364594, 0.382707, 0.398818, 0.422974, 0.518984, 0.781364", \
                        "0.435089, 0.438319, 0.447009, 0.467469, 0.485119, 0.510819, 0.609579, 0.873329", \
                        "0.535500, 0.539250, 0.549280, 0.572690, 0.592600, 0.620700, 0.723760, 0.989640");
            }
            fall_transition ("delay_8x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0395440, 0.0582368, 0.1480641, 0.4226687");
                values ("0.026568, 0.028351, 0.033609, 0.048409, 0.063738, 0.089308, 0.207172, 0.568120", \
                        "0.026556, 0.028344, 0.033609, 0.048419, 0.063754, 0.089333, 0.207102, 0.567972", \
                        "0.026538, 0.028336, 0.033607, 0.048418, 0.063784, 0.089344, 0.207112, 0.568222", \
                        "0.026532, 0.028333, 0.033609, 0.048447, 0.063813, 0.089377, 0.207297, 0.568261", \
                        "0.028224, 0.029887, 0.034872, 0.049161, 0.064240, 0.089677, 0.207444, 0.568181", \
                        "0.037195, 0.038671, 0.043204, 0.056476, 0.070623, 0.094901, 0.210259, 0.568730", \
                        "0.044770, 0.046120, 0.050460, 0.063330, 0.077010, 0.100500, 0.213660, 0.569910", \
                        "0.054720, 0.056000, 0.060100, 0.072730, 0.086140, 0.109000, 0.218840, 0.571500");
            }
        }
        timing () {
            related_pin : "TE_B";
            timing_sense : "positive_unate";
            timing_type : "three_state_disable";
            cell_rise ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.081537, 0.083308, 0.088453, 0.102516, 0.139228, 0.242861, 0.555695", \
                        "0.085740, 0.087500, 0.092613, 0.106625, 0.143447, 0.246857, 0.561669", \
                        "0.096584, 0.098320, 0.103344, 0.117144, 0.153908, 0.257795, 0.568477", \
                        "0.120430, 0.122126, 0.127020, 0.140509, 0.176897, 0.280476, 0.589703", \
                        "0.154746, 0.156334, 0.161175, 0.175302, 0.211930, 0.315539, 0.626397", \
                        "0.202033, 0.203334, 0.207246, 0.219136, 0.256304, 0.358481, 0.667554", \
                        "0.227069, 0.228349, 0.232129, 0.243199, 0.277849, 0.380539, 0.688319", \
                        "0.248590, 0.249890, 0.253660, 0.264490, 0.296630, 0.398670, 0.703500");
            }
            rise_transition ("scalar") {
                values ("0");
            }
            cell_fall ("delay_8x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0150683, 0.0160968, 0.0192410, 0.0288529, 0.0582368, 0.1480641, 0.4226687");
                values ("0.058207, 0.059947, 0.065118, 0.080429, 0.123137, 0.241148, 0.586939", \
                        "0.055972, 0.057762, 0.062839, 0.077148, 0.119222, 0.237552, 0.584062", \
                        "0.051349, 0.053019, 0.057947, 0.071688, 0.110393, 0.228071, 0.577436", \
                        "0.024103, 0.026120, 0.032103, 0.049011, 0.093960, 0.207486, 0.553980", \
                        "-0.021664, -0.019720, -0.013998, 0.002006, 0.045014, 0.163000, 0.508071", \
                        "-0.131228, -0.128938, -0.122174, -0.103202, -0.054357, 0.065803, 0.407781", \
                        "-0.236430, -0.233921, -0.226480, -0.205423, -0.150719, -0.020334, 0.318009", \
                        "-0.399720, -0.396980, -0.388810, -0.365491, -0.304060, -0.157490, 0.190610");
            }
            fall_transition ("scalar") {
                values ("0");
            }
        }
    }
}
