/* library header for the threshold tests, with thresholds unlike the kit's */
library ("liberty_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 45;
    input_threshold_pct_fall : 55;
    output_threshold_pct_rise : 40;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : -40;
    default_operating_conditions : "slow";
    operating_conditions ("fast") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
    }
    operating_conditions ("slow") {
        process : 1;
        voltage : 1.6;
        temperature : -40;
    }
    cell ("unused") {
        area : 1;
    }
}
