cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
seed = 1
netlist = "0123456789abcdef"
models = "0123456789abcdef"
template = "0123456789abcdef"
starts = [
  ["D/CLK/setup_rising", "rise_constraint", "", 0.01, 0.5, 0.1234],
  ["CLK/CLK/min_pulse_width", "fall_constraint", "_capture1", 0.5, 0, 0.25],
]
