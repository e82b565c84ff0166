/* fewer_nodes.liberty characterise: netlist build/reduced/sky130_fd_sc_hd__inv_1.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__inv_1") {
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
        capacitance : 0.0023766;
        rise_capacitance : 0.0024159;
        fall_capacitance : 0.0023373;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.1310884;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012649, 0.0032001, 0.0080959, 0.0204817, 0.0518162, 0.1310884");
                values ("0.026889, 0.033543, 0.049572, 0.088624, 0.185769, 0.431325, 1.052247", \
                        "0.032070, 0.038605, 0.054662, 0.094025, 0.191665, 0.436610, 1.057161", \
                        "0.045686, 0.051959, 0.067718, 0.107054, 0.205092, 0.450858, 1.069413", \
                        "0.070373, 0.080154, 0.099467, 0.138522, 0.236480, 0.482790, 1.103218", \
                        "0.110495, 0.126164, 0.156856, 0.210932, 0.310327, 0.556486, 1.177861", \
                        "0.177438, 0.201927, 0.250760, 0.337103, 0.477574, 0.728004, 1.349134", \
                        "0.297900, 0.333990, 0.408080, 0.543930, 0.768050, 1.117500, 1.745710");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012649, 0.0032001, 0.0080959, 0.0204817, 0.0518162, 0.1310884");
                values ("0.021881, 0.030443, 0.052152, 0.107090, 0.246095, 0.597751, 1.487337", \
                        "0.021871, 0.030442, 0.052152, 0.107098, 0.246091, 0.597767, 1.487231", \
                        "0.024823, 0.031922, 0.052153, 0.107096, 0.246094, 0.597759, 1.487319", \
                        "0.038829, 0.045678, 0.060688, 0.108457, 0.246107, 0.597755, 1.487233", \
                        "0.063363, 0.073338, 0.093251, 0.132206, 0.250322, 0.597753, 1.487237", \
                        "0.103888, 0.120272, 0.151813, 0.206748, 0.306323, 0.606270, 1.487380", \
                        "0.170250, 0.195800, 0.247200, 0.336570, 0.478700, 0.730360, 1.501430");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012649, 0.0032001, 0.0080959, 0.0204817, 0.0518162, 0.1310884");
                values ("0.014855, 0.017736, 0.024669, 0.041668, 0.084188, 0.191925, 0.464655", \
                        "0.019463, 0.022355, 0.029373, 0.046506, 0.089169, 0.196648, 0.469213", \
                        "0.026356, 0.031004, 0.040175, 0.057750, 0.100563, 0.208135, 0.479825", \
                        "0.034040, 0.041392, 0.055916, 0.081744, 0.126895, 0.234638, 0.506430", \
                        "0.038995, 0.050675, 0.073740, 0.114628, 0.181976, 0.295744, 0.567822", \
                        "0.030615, 0.049106, 0.085724, 0.150692, 0.257105, 0.425163, 0.708984", \
                        "-0.018270, 0.010520, 0.067970, 0.170730, 0.339650, 0.604670, 1.015210");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                index_2 ("0.0005000, 0.0012649, 0.0032001, 0.0080959, 0.0204817, 0.0518162, 0.1310884");
                values ("0.008947, 0.012453, 0.021325, 0.043792, 0.100578, 0.244215, 0.607471", \
                        "0.010026, 0.013001, 0.021328, 0.043763, 0.100585, 0.244147, 0.607534", \
                        "0.016057, 0.019142, 0.025645, 0.044801, 0.100587, 0.244137, 0.607762", \
                        "0.026990, 0.031471, 0.040573, 0.057856, 0.104050, 0.244257, 0.607694", \
                        "0.046494, 0.053466, 0.067182, 0.092063, 0.136095, 0.252319, 0.607755", \
                        "0.081244, 0.092301, 0.113851, 0.151876, 0.215847, 0.325112, 0.623317", \
                        "0.144900, 0.162300, 0.196420, 0.256290, 0.354340, 0.513110, 0.783400");
            }
        }
    }
}
