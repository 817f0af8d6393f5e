library ("rivet_age_spot_case") {
    lu_table_template ("delay_template_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05");
        index_2("0.0005, 0.005, 0.05");
    }
    lu_table_template ("pulse_template_3") {
