cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[group]]
arc = "D/CLK/hold_rising"
index_1 = [0.01, 0.5, 1.5]
index_2 = [0.01, 0.5, 1.5]

[[group]]
arc = "D/CLK/setup_rising"
index_1 = [0.01, 0.255, 1.5]
index_2 = [0.01, 0.5, 1.5]
