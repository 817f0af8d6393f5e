library ("rivet_age_spot_case") {
    lu_table_template ("delay_template_other") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05");
        index_2("0.0005, 0.005, 0.05");
    }
    lu_table_template ("pulse_template_3") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_template_2x3") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.005, 0.05");
                    values("0.101, 0.102, 0.103", \
                           "0.201, 0.202, 0.203");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_template_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.344, 0.834, 2.501");
                }
            }
        }
    }
}
