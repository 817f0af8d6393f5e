cell = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
netlist = "0123456789abcdef"
models = "0123456789abcdef"
template = "0123456789abcdef"
starts = [
