[spot]
corner = "tt_025C_1v80"
age = "10y"
library = "lib/release"
errors = "lib/release/spot_errors.tt_025C_1v80.toml"

[[spot.point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "Q/RESET_B/clear"
table = "cell_fall"
input_net_transition = 0.05
total_output_net_capacitance = 0.05

[[spot.point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
arc = "D/GATE/hold_falling"
table = "rise_constraint"
related_pin_transition = 1.5
constrained_pin_transition = 1.5
fresh_only = "its fit misses at 10 years, so the aged libraries leave it out"
