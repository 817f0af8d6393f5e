# written for the test: a refined clock axis of SCE setup
cell = "sky130_fd_sc_hd__sdfxtp_2"
corner = "tt_025C_1v80"

[[group]]
arc = "SCE/CLK/setup_rising"
index_1 = [0.01, 0.255, 0.5, 1, 1.5]
index_2 = [0.01, 0.5, 1.5]
