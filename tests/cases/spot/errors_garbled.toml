[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "Q/RESET_B/clear"
table = "cell_fall"
index = [1, 2]
fit_error_ps = "small"
