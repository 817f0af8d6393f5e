# Run configuration of the planted fault removal_one_history (tests/faults/removal_one_history.patch):
# the fresh removal of dfrtp_4 at a 0.01 ns clock and a 1.5 ns RESET_B alone, against lib/release, by
# `rivet-age spot tests/cases/spot/removal_history_fault.toml --fresh`
kit = "sky130_fd_sc_hd"
extract_config = "signoff/rivet-age.toml"
workers = 1
deck_parts = 1
cells = ["sky130_fd_sc_hd__dfrtp_4"]

# the ageing increment of every table point is fitted over these shifts and the fresh run;
# the 10-year shift is also simulated directly, to judge the fit
training_mV = [20, 60, 80]

[[corner]]
name = "tt_025C_1v80"
ages = ["1y", "3y", "10y"]
validate = ["10y"]

# delays at ss_100C_1v60 run up to about twice as long as at tt, so its phases are stretched.
# The fresh library stays out while the sign-off command's device models are faster at ss than
# the ones behind the kit's tables; the CLK to Q tables of dfxtp_1 are compared with the kit's
# under both model sets instead
[[corner]]
name = "ss_100C_1v60"
time_scale = 2.0
no_library = "libs.tech/combined, which the sign-off command simulates, is faster at ss than the models behind the kit's ss tables"
cross_check = ["sky130_fd_sc_hd__dfxtp_1"]

[[age]]
name = "1y"
years = 1

[[age]]
name = "3y"
years = 3

[[age]]
name = "10y"
years = 10

# reaction-diffusion law of ReverseAge, Section II
[nbti]
k_f = 8e-4                # 1/s
k_r = 3e-18               # cm3/s
N_0 = 5e16                # 1/cm2
D_H2 = 4e-21              # cm2/s
stress_temperature = 125  # C
year_days = 365.25

# 47.81 mV after 10 years at 125 C is adopted from the paper (Fig. 2a), not recomputed
[nbti.calibration]
shift_mV = 47.81
years = 10
k_f = 8e-4
k_r = 3e-18
N_0 = 5e16
D_H2 = 4e-21

[spot]
corner = "tt_025C_1v80"
age = "10y"
library = "lib/release"
errors = "lib/release/spot_errors.tt_025C_1v80.toml"

[[spot.point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "RESET_B/CLK/removal_rising"
table = "rise_constraint"
related_pin_transition = 0.01
constrained_pin_transition = 1.5
