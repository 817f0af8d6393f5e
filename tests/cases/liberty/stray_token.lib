library ("case_stray") {
    delay_model : "table_lookup";
    time_unit : "1ns" "1ps";
}
