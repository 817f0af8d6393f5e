# a case of the planner: a flip-flop description given a constraint on the falling edge of its clock,
# under the name of a kit cell that has such a table
name = "sky130_fd_sc_hd__dlxtp_1"
kind = "flip_flop"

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

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "GATE"
next_state = "D"

[[arc]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
