library (rivet_age_tt_025C_1v80_10y) {
}
