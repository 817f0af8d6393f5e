library (compare_case) {
  cell (toy) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.050, 0.060", \
                  "0.070, 0.080");
        }
      }
    }
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.010, 0.020", \
                  "0.030, 0.04x");
        }
      }
    }
  }
}
