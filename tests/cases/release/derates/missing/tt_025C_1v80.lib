library (rivet_age_tt_025C_1v80) {
    cell (sky130_fd_sc_hd__dfxtp_1) {
        area : 20.0192;
    }
}
