# case file: the fit of two tables of dfxtp_1, the pulse width without its b2
# increment in ns = b1 dV + b2 dV^2, dV in mV, fitted at {20 60 80} mV; ratios are aged over fresh at the age's shift
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y shift_mV 47.81
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y arcs D/CLK/setup_rising tables rise_constraint index_1 {0.01 0.5}
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y arcs D/CLK/setup_rising tables rise_constraint b1 {{1e-05 2e-05} {3e-05 4e-05}}
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y arcs D/CLK/setup_rising tables rise_constraint b2 {{-1e-08 2e-08} {3e-08 -4e-08}}
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y arcs D/CLK/setup_rising greatest_increment_ps {0.1 0.2}
dict set rivet_age_derates sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80_10y arcs CLK/CLK/min_pulse_width tables rise_constraint b1 {{5e-05 6e-05 7e-05}}
