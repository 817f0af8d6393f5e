# a deck record cut off inside its deck list
run = "rivet-age run release.toml of 2026-12-22, 20:00 UTC"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
run = "rivet-age run release.toml of 2026-12-22, 20:00 UTC"
ngspice_hours = 1.19
deck = [
    { name = "0mV", shift_mV = 0.0, signature = "0123456789abcdef" },
