name = "test_probability"
kind = "flip_flop"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "D"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[stress]
D = 1.5
