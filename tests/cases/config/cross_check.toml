kit = "sky130_fd_sc_hd"
extract_config = "signoff/ci.toml"
workers = 2
cells = ["sky130_fd_sc_hd__dfxtp_1"]

[[corner]]
name = "tt_025C_1v80"

[[corner]]
name = "ss_100C_1v60"
time_scale = 2.0
no_library = "the case's reason"
cross_check = ["sky130_fd_sc_hd__dfxtp_1"]
