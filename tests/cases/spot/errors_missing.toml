[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "Q/RESET_B/clear"
table = "cell_fall"
input_net_transition = 0.01
total_output_net_capacitance = 0.05
fit_error_ps = -0.3
