/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__buf_1.spice, corner ff_n40C_1v95 */
cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.753600;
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
        capacitance : 0.0020484;
        rise_capacitance : 0.0020915;
        fall_capacitance : 0.0020052;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.1213382;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0019734, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.036395, 0.042088, 0.047409, 0.055665, 0.088859, 0.171668, 0.379301, 0.897368", \
                        "0.040499, 0.046181, 0.051515, 0.059812, 0.093208, 0.176269, 0.383458, 0.902593", \
                        "0.048638, 0.054352, 0.059705, 0.068031, 0.101541, 0.184724, 0.391757, 0.908704", \
                        "0.058484, 0.064354, 0.069780, 0.078171, 0.111893, 0.195148, 0.402969, 0.918178", \
                        "0.066835, 0.073291, 0.078953, 0.087454, 0.121068, 0.204505, 0.412184, 0.931561", \
                        "0.064087, 0.072202, 0.078906, 0.088271, 0.122302, 0.205444, 0.413121, 0.931874", \
                        "0.051975, 0.061313, 0.068970, 0.079469, 0.114827, 0.197899, 0.405319, 0.924039", \
                        "0.041159, 0.051209, 0.059449, 0.070689, 0.107339, 0.190539, 0.397889, 0.916099", \
                        "0.025990, 0.036830, 0.045700, 0.057790, 0.096280, 0.179820, 0.387140, 0.905380");
            }
            rise_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0019734, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.017774, 0.025212, 0.032515, 0.044168, 0.092034, 0.211846, 0.510994, 1.258275", \
                        "0.017787, 0.025219, 0.032524, 0.044169, 0.092037, 0.211847, 0.511021, 1.258168", \
                        "0.018245, 0.025520, 0.032710, 0.044254, 0.092039, 0.211846, 0.510975, 1.258198", \
                        "0.019644, 0.026544, 0.033525, 0.044895, 0.092334, 0.211883, 0.511043, 1.258220", \
                        "0.023419, 0.029546, 0.035834, 0.046376, 0.092751, 0.212268, 0.511131, 1.258227", \
                        "0.030838, 0.036894, 0.042538, 0.051774, 0.094604, 0.212516, 0.511546, 1.258449", \
                        "0.036270, 0.042945, 0.048718, 0.057527, 0.097694, 0.213092, 0.511720, 1.258520", \
                        "0.039570, 0.046640, 0.052630, 0.061540, 0.100370, 0.213810, 0.511880, 1.258720", \
                        "0.043300, 0.050850, 0.057190, 0.066320, 0.104020, 0.215100, 0.512170, 1.258910");
            }
            cell_fall ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0019734, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.045840, 0.049538, 0.052700, 0.057228, 0.073255, 0.109273, 0.198514, 0.421500", \
                        "0.050510, 0.054203, 0.057367, 0.061903, 0.077978, 0.114233, 0.203525, 0.425606", \
                        "0.062389, 0.066081, 0.069253, 0.073806, 0.089948, 0.126386, 0.215506, 0.435980", \
                        "0.086354, 0.090420, 0.093840, 0.098681, 0.115388, 0.151986, 0.241037, 0.462025", \
                        "0.123309, 0.128371, 0.132503, 0.138133, 0.156392, 0.194188, 0.283872, 0.506119", \
                        "0.181394, 0.187747, 0.192959, 0.200024, 0.221714, 0.261824, 0.351701, 0.574844", \
                        "0.224859, 0.231889, 0.237699, 0.245589, 0.269669, 0.311989, 0.402279, 0.625259", \
                        "0.252169, 0.259569, 0.265689, 0.274049, 0.299469, 0.343249, 0.433959, 0.656549", \
                        "0.284290, 0.292090, 0.298560, 0.307380, 0.334290, 0.379850, 0.471130, 0.693480");
            }
            fall_transition ("delay_9x8") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 0.9879849, 1.2173649, 1.5000000");
                index_2 ("0.0005000, 0.0012487, 0.0019734, 0.0031187, 0.0077890, 0.0194531, 0.0485840, 0.1213382");
                values ("0.012180, 0.015323, 0.018233, 0.022710, 0.040611, 0.086554, 0.205412, 0.504377", \
                        "0.012194, 0.015335, 0.018249, 0.022719, 0.040569, 0.086564, 0.205353, 0.504276", \
                        "0.012275, 0.015407, 0.018312, 0.022765, 0.040616, 0.086602, 0.205316, 0.503856", \
                        "0.014543, 0.017518, 0.020291, 0.024569, 0.041760, 0.086952, 0.205449, 0.504082", \
                        "0.019462, 0.022649, 0.025377, 0.029417, 0.045621, 0.089440, 0.206354, 0.504312", \
                        "0.026366, 0.030364, 0.033634, 0.038125, 0.053764, 0.094051, 0.208097, 0.505431", \
                        "0.030720, 0.035150, 0.038810, 0.043770, 0.059860, 0.098350, 0.209310, 0.506090", \
                        "0.033320, 0.038000, 0.041820, 0.047030, 0.063540, 0.101320, 0.210360, 0.506220", \
                        "0.036330, 0.041170, 0.045230, 0.050690, 0.067780, 0.104910, 0.211700, 0.506290");
            }
        }
    }
}
