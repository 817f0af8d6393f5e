library ("case_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 45.000000000;
    output_threshold_pct_rise : 55.000000000;
    output_threshold_pct_fall : 40.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_derate_from_library : 0.6000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.8V;
    nom_temperature : 25.000000000;
    default_operating_conditions : "case_tt";
    operating_conditions ("case_ff") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("case_tt") {
        voltage : 1.7500000000;
        process : 1.1000000000;
        temperature : 27.000000000;
        tree_type : "balanced_tree";
    }
    /* supplies, in
       file order */
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
}
