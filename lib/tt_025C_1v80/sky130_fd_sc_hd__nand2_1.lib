/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__nand2_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__nand2_1") {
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
        capacitance : 0.0024515;
        rise_capacitance : 0.0024820;
        fall_capacitance : 0.0024209;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.0023563;
        rise_capacitance : 0.0024309;
        fall_capacitance : 0.0022817;
        max_transition : 1.5000000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.1517365;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.027024, 0.032982, 0.047624, 0.084103, 0.119848, 0.177163, 0.418048, 0.657237, 1.042407", \
                        "0.032009, 0.037921, 0.052696, 0.089533, 0.125486, 0.182992, 0.423439, 0.662182, 1.047401", \
                        "0.045081, 0.050739, 0.065298, 0.102274, 0.138429, 0.196186, 0.437254, 0.675978, 1.059493", \
                        "0.068165, 0.077158, 0.095602, 0.132736, 0.168882, 0.226775, 0.468457, 0.707673, 1.092198", \
                        "0.084193, 0.095593, 0.118829, 0.161301, 0.197275, 0.255103, 0.496940, 0.736360, 1.121265", \
                        "0.104080, 0.118561, 0.148048, 0.201464, 0.240880, 0.298502, 0.540284, 0.779821, 1.165001", \
                        "0.160053, 0.182784, 0.229919, 0.315810, 0.378378, 0.457754, 0.707094, 0.946484, 1.331824", \
                        "0.200239, 0.228089, 0.286659, 0.395169, 0.474609, 0.575059, 0.860799, 1.099739, 1.484799", \
                        "0.253070, 0.286770, 0.358490, 0.494100, 0.594680, 0.722210, 1.080750, 1.333310, 1.717720");
            }
            rise_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.022183, 0.029808, 0.049615, 0.101027, 0.152093, 0.234298, 0.579797, 0.923015, 1.475509", \
                        "0.022162, 0.029800, 0.049618, 0.101025, 0.152089, 0.234313, 0.579811, 0.922971, 1.475542", \
                        "0.025269, 0.031496, 0.049654, 0.101027, 0.152092, 0.234317, 0.579818, 0.923001, 1.475545", \
                        "0.039998, 0.046016, 0.059425, 0.103050, 0.152080, 0.234302, 0.579797, 0.922955, 1.475562", \
                        "0.051220, 0.058407, 0.073778, 0.111237, 0.155794, 0.234350, 0.579797, 0.923022, 1.475543", \
                        "0.066015, 0.074986, 0.093508, 0.129873, 0.168628, 0.240118, 0.579812, 0.922994, 1.475589", \
                        "0.108883, 0.123837, 0.153810, 0.207201, 0.247264, 0.302877, 0.591320, 0.923020, 1.475420", \
                        "0.139359, 0.158355, 0.197090, 0.265380, 0.314690, 0.378910, 0.633250, 0.937820, 1.475480", \
                        "0.179190, 0.202620, 0.251750, 0.340070, 0.402850, 0.482000, 0.728590, 0.997880, 1.493760");
            }
            cell_fall ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.022839, 0.027514, 0.039149, 0.068492, 0.097368, 0.143786, 0.338854, 0.532764, 0.844822", \
                        "0.026860, 0.031601, 0.043408, 0.072984, 0.101989, 0.148479, 0.343297, 0.537230, 0.849283", \
                        "0.036267, 0.041781, 0.053699, 0.083464, 0.112602, 0.159240, 0.354364, 0.547904, 0.859377", \
                        "0.048907, 0.057311, 0.074920, 0.108288, 0.137422, 0.184133, 0.379563, 0.573270, 0.884728", \
                        "0.055931, 0.066369, 0.088195, 0.129285, 0.160540, 0.207153, 0.402595, 0.596376, 0.908125", \
                        "0.062782, 0.075762, 0.102886, 0.153760, 0.192173, 0.242486, 0.437672, 0.631463, 0.943311", \
                        "0.071756, 0.091640, 0.133413, 0.211909, 0.270858, 0.347223, 0.573174, 0.766324, 1.077894", \
                        "0.070031, 0.094477, 0.146003, 0.243329, 0.316579, 0.411329, 0.688539, 0.890879, 1.201669", \
                        "0.059570, 0.089510, 0.152780, 0.272970, 0.363820, 0.481520, 0.824510, 1.069730, 1.390870");
            }
            fall_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.017452, 0.023243, 0.038204, 0.076872, 0.115228, 0.176972, 0.436457, 0.694108, 1.109089", \
                        "0.017284, 0.023169, 0.038192, 0.076873, 0.115231, 0.176993, 0.436486, 0.694184, 1.108979", \
                        "0.022147, 0.026488, 0.039310, 0.076852, 0.115236, 0.176966, 0.436476, 0.694165, 1.108961", \
                        "0.034217, 0.039985, 0.052773, 0.082829, 0.117166, 0.176968, 0.436443, 0.694083, 1.108968", \
                        "0.043664, 0.050479, 0.065160, 0.095168, 0.125471, 0.180339, 0.436486, 0.694172, 1.108894", \
                        "0.056194, 0.064513, 0.081994, 0.116509, 0.144804, 0.193257, 0.436443, 0.694194, 1.109097", \
                        "0.094314, 0.107099, 0.133563, 0.183064, 0.221146, 0.272789, 0.471897, 0.703350, 1.109140", \
                        "0.123202, 0.139004, 0.171802, 0.232810, 0.278870, 0.339840, 0.537920, 0.744130, 1.120120", \
                        "0.162220, 0.181620, 0.222130, 0.297740, 0.354380, 0.428190, 0.655060, 0.841550, 1.178360");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.035067, 0.040794, 0.055182, 0.091534, 0.127242, 0.184472, 0.425448, 0.664388, 1.049367", \
                        "0.040279, 0.046059, 0.060568, 0.097115, 0.132965, 0.190388, 0.430707, 0.669120, 1.054131", \
                        "0.053280, 0.059023, 0.073544, 0.110237, 0.146211, 0.203802, 0.444596, 0.683082, 1.066203", \
                        "0.081502, 0.088775, 0.104620, 0.141140, 0.177133, 0.234813, 0.476031, 0.715007, 1.099228", \
                        "0.101581, 0.110711, 0.130566, 0.169847, 0.205748, 0.263385, 0.504695, 0.743810, 1.128375", \
                        "0.126684, 0.138227, 0.163281, 0.211919, 0.249517, 0.307023, 0.548253, 0.787491, 1.172251", \
                        "0.196979, 0.215311, 0.255445, 0.333310, 0.392293, 0.468634, 0.715594, 0.954614, 1.339494", \
                        "0.246289, 0.269029, 0.319279, 0.417809, 0.492629, 0.589109, 0.869519, 1.108159, 1.492789", \
                        "0.309760, 0.337570, 0.399620, 0.523220, 0.617990, 0.740400, 1.091380, 1.341940, 1.725980");
            }
            rise_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.029472, 0.037071, 0.056835, 0.108216, 0.159286, 0.241539, 0.587074, 0.930161, 1.482396", \
                        "0.029454, 0.037064, 0.056830, 0.108219, 0.159289, 0.241520, 0.587070, 0.930202, 1.482477", \
                        "0.030404, 0.037437, 0.056794, 0.108218, 0.159290, 0.241515, 0.587059, 0.930172, 1.482552", \
                        "0.042880, 0.048381, 0.063600, 0.109419, 0.159292, 0.241543, 0.587077, 0.930172, 1.482514", \
                        "0.054179, 0.061079, 0.075965, 0.116260, 0.162039, 0.241545, 0.587078, 0.930096, 1.482425", \
                        "0.069427, 0.077881, 0.095902, 0.133079, 0.173547, 0.246402, 0.587088, 0.930124, 1.482529", \
                        "0.114759, 0.128582, 0.157057, 0.209469, 0.249419, 0.305956, 0.597660, 0.930140, 1.482540", \
                        "0.146631, 0.164540, 0.201440, 0.268020, 0.316940, 0.381000, 0.638290, 0.944170, 1.482590", \
                        "0.186740, 0.209620, 0.257280, 0.343470, 0.405480, 0.484220, 0.732020, 1.003070, 1.500090");
            }
            cell_fall ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.027666, 0.032251, 0.043769, 0.073030, 0.101851, 0.148326, 0.343288, 0.537216, 0.849270", \
                        "0.031905, 0.036579, 0.048255, 0.077707, 0.106685, 0.153217, 0.347632, 0.541352, 0.853412", \
                        "0.040735, 0.045831, 0.057731, 0.087424, 0.116520, 0.163143, 0.358400, 0.553056, 0.862668", \
                        "0.054758, 0.061731, 0.076982, 0.109287, 0.138624, 0.185457, 0.381069, 0.574965, 0.886658", \
                        "0.063325, 0.072004, 0.090528, 0.127549, 0.158670, 0.205740, 0.401665, 0.595644, 0.907695", \
                        "0.072162, 0.083145, 0.106321, 0.150783, 0.186134, 0.236285, 0.432838, 0.627008, 0.939231", \
                        "0.085847, 0.103731, 0.141073, 0.210660, 0.262813, 0.331063, 0.550794, 0.746074, 1.059054", \
                        "0.086534, 0.109294, 0.156729, 0.244769, 0.310239, 0.394659, 0.649499, 0.853959, 1.168009", \
                        "0.078840, 0.107500, 0.167340, 0.278520, 0.361070, 0.466890, 0.775170, 1.006330, 1.332180");
            }
            fall_transition ("delay_9x9") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.1859459, 0.2823108, 0.6507428, 0.9879849, 1.5000000");
                index_2 ("0.0005000, 0.0012962, 0.0033600, 0.0087102, 0.0140240, 0.0225796, 0.0585334, 0.0942425, 0.1517365");
                values ("0.017508, 0.023270, 0.038206, 0.076874, 0.115239, 0.176980, 0.436485, 0.694062, 1.109104", \
                        "0.017545, 0.023290, 0.038207, 0.076874, 0.115241, 0.176975, 0.436459, 0.694144, 1.109051", \
                        "0.019694, 0.024811, 0.038779, 0.076881, 0.115236, 0.176996, 0.436477, 0.694089, 1.108900", \
                        "0.028644, 0.033872, 0.046686, 0.080283, 0.116492, 0.176994, 0.436416, 0.694121, 1.108926", \
                        "0.036549, 0.042284, 0.055740, 0.087805, 0.121367, 0.179164, 0.436486, 0.694176, 1.108899", \
                        "0.047611, 0.054214, 0.069150, 0.102459, 0.133605, 0.186978, 0.436530, 0.694167, 1.109109", \
                        "0.083658, 0.092986, 0.113505, 0.155126, 0.189857, 0.241190, 0.458964, 0.700630, 1.108920", \
                        "0.112291, 0.123393, 0.147994, 0.197205, 0.236750, 0.292530, 0.502360, 0.726260, 1.117260", \
                        "0.151340, 0.164580, 0.194260, 0.253600, 0.300320, 0.364010, 0.584280, 0.790020, 1.153670");
            }
        }
    }
}
