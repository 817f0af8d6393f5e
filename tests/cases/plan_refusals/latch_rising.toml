# a case of the planner: a latch description given a constraint on the rising edge of its enable,
# under the name of a kit cell that has such a table
name = "sky130_fd_sc_hd__dfxtp_1"
kind = "latch"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
related_bias_pin = "VPB"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"
related_bias_pin = "VNB"

[[pg_pin]]
name = "VPB"
pg_type = "nwell"

[[pg_pin]]
name = "VNB"
pg_type = "pwell"

[latch]
state = "IQ"
state_inverted = "IQ_N"
enable = "CLK"
data_in = "D"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
