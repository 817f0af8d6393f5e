# a case of the planner: the latch with its D to Q arc given the wrong sense
name = "sky130_fd_sc_hd__dlxtp_1"
kind = "latch"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE"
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
enable = "GATE"
data_in = "D"

[[arc]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "negative_unate"

[[arc]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"

[[arc]]
pin = "GATE"
related_pin = "GATE"
timing_type = "min_pulse_width"

# GATE is driven by the stress run's clock
[stress]
D = 0.5
