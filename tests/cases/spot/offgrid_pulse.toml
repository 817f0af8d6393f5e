# an off-grid entry of a pulse width, whose table has the related pin's slew alone, in its last interval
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

[[spot.offgrid]]
cell = "sky130_fd_sc_hd__sdfxtp_2"
arc = "CLK/CLK/min_pulse_width"
tables = ["rise_constraint"]
related_pin_transition = 1.2
