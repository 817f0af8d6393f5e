cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"

[[group]]
arc = "D/CLK/setup_rising"
index_1 = [0.01, 0.255, 0.5, 1.5]
index_2 = [0.01, 0.5, 1.5]
starts = [
  ["rise_constraint", 0.255, 0.01, 0.1, 0.002],
  ["rise_constraint", 0.255, 0.255, 0.1, 0.002],
]
