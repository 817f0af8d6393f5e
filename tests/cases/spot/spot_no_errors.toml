[spot]
corner = "tt_025C_1v80"
age = "10y"
library = "lib/release"

[[spot.point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "Q/RESET_B/clear"
table = "cell_fall"
input_net_transition = 0.05
total_output_net_capacitance = 0.05
