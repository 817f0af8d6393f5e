library ("case_ss_100C_1v60") {
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first_3_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "related_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("case__dff_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.4000000000, 0.5000000000, 1.2000000000", \
                        "0.4500000000, 0.5600000000, 1.3000000000");
                }
                rise_transition ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0500000000, 0.1000000000, 0.9000000000", \
                        "0.0600000000, 0.1100000000, 0.9100000000");
                }
                /* the same layout of slews and loads, written load first */
                cell_fall ("load_first_3_2") {
                    index_1("0.0005000000, 0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.3000000000, 0.3500000000", \
                        "0.3800000000, 0.4400000000", \
                        "0.9000000000, 0.9700000000");
                }
                fall_transition ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0400000000, 0.0800000000, 0.7000000000", \
                        "0.0450000000, 0.0850000000, 0.7100000000");
                }
            }
        }
    }
}
