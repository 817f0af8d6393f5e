# a deck record of two cells at tt, made by two runs, whose hours add up to 3.12
run = "rivet-age run release.toml of 2026-12-23, 01:00 UTC"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
corner = "tt_025C_1v80"
run = "rivet-age run release.toml of 2026-12-23, 01:00 UTC"
ngspice_hours = 1.19
deck = [
    { name = "0mV", shift_mV = 0.0, signature = "0123456789abcdef" },
]

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
corner = "tt_025C_1v80"
run = "rivet-age run release.toml of 2026-12-22, 20:00 UTC"
ngspice_hours = 1.93
deck = [
    { name = "0mV", shift_mV = 0.0, signature = "fedcba9876543210" },
]
