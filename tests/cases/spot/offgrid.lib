library ("rivet_age_spot_offgrid_case") {
    lu_table_template ("constraint_template_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("pulse_template_3") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__sdfxtp_2") {
        pin ("SCE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.11, 0.12, 0.13", \
                           "0.21, 0.22, 0.26", \
                           "0.31, 0.36, 0.52");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.15, 0.16, 0.17", \
                           "0.25, 0.27, 0.29", \
                           "0.35, 0.38, 0.42");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.3, 0.4, 0.5");
                }
            }
        }
    }
}
