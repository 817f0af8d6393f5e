kit = "sky130_fd_sc_hd"
extract_config = "signoff/ci.toml"
workers = 1
deck_parts = 1
cells = ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"]
training_mV = [20, 60, 80]

[[corner]]
name = "tt_025C_1v80"
ages = ["10y"]

[[age]]
name = "10y"
years = 10

[nbti]
k_f = 8e-4
k_r = 3e-18
N_0 = 5e16
D_H2 = 4e-21
stress_temperature = 125
year_days = 365.25

[nbti.calibration]
shift_mV = 47.81
years = 10
k_f = 8e-4
k_r = 3e-18
N_0 = 5e16
D_H2 = 4e-21

# one delay of dfrtp_4, and the hold of dlxtp_1, which no point names, searched off the grid
[spot]
corner = "tt_025C_1v80"
age = "10y"
library = "lib/release"
errors = "lib/release/spot_errors.tt_025C_1v80.toml"

[[spot.point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "Q/RESET_B/clear"
table = "cell_fall"
input_net_transition = 0.0531329
total_output_net_capacitance = 0.0166006

[[spot.offgrid]]
cell = "sky130_fd_sc_hd__dlxtp_1"
arc = "D/GATE/hold_falling"
tables = ["rise_constraint"]
related_pin_transition = 0.0508333
constrained_pin_transition = 0.0508333
