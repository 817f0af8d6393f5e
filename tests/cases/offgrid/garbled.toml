[offgrid]
cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
library = "build/lib/tt_025C_1v80.lib"
arcs = ["D/CLK/setup_rising"]

[[offgrid.pair]]
clock = [0, 0.33
data = [-1, 0.1]
