# the release case validating each of its ages, 1y and 10y
kit = "sky130_fd_sc_hd"
extract_config = "signoff/ci.toml"
workers = 2
cells = ["sky130_fd_sc_hd__dfxtp_1"]
training_mV = [20, 60, 80]

[[corner]]
name = "tt_025C_1v80"
ages = ["1y", "10y"]
validate = ["1y", "10y"]
leave_out_misses = true

# delays at ss_100C_1v60 run up to about twice as long as at tt, so its phases are stretched
[[corner]]
name = "ss_100C_1v60"
time_scale = 2.0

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
