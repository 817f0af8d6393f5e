library ("case_string") {
    delay_model : "table_lookup";
    time_unit : "1ns;
    voltage_unit : "1V";
}
