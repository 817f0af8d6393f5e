kit = "sky130_fd_sc_hd"
extract_config = "signoff/ci.toml"
workers = 1
cells = ["sky130_fd_sc_hd__dfxtp_1"]

[[corner]]
name = "xx_025C_1v80"
