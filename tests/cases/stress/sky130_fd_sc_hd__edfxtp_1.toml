name = "sky130_fd_sc_hd__edfxtp_1"
kind = "flip_flop"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "DE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = ["D moves, DE=1"]

[stress]
D = 0.5
DE = 0.5
