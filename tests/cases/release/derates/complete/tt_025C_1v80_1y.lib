library (rivet_age_tt_025C_1v80_1y) {
    cell (sky130_fd_sc_hd__dfxtp_1) {
        area : 20.0192;
    }
    cell (sky130_fd_sc_hd__dfrtp_4) {
        area : 30.0288;
    }
}
