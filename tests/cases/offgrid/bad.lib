library ("case") {
    lu_table_template ("constraint_template_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.5000000000, 1.5000000000");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3", \
                           "0.1, 0.2", \
                           "0.1, 0.2, 0.3");
                }
            }
        }
    }
}
