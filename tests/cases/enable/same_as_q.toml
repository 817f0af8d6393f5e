# test case written for the enable tests: the edfxtp_1 description with one change, named below
# the DE setup's first state has D equal to Q, so DE moves nothing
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
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"

# Side states name the level of every data pin that stands still while the searched or moving pin
# switches: 0, 1, or 'opposite', the level opposite to the value the moving pin brings. A setup or
# hold state may also name IQ, the value Q holds before the timed capture, which a first capture
# sets. Each table point takes the worst of its states.

# with DE low the cell keeps Q, so Q moves only through D with DE high
[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = ["D moves, DE=1"]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
side_states = ["DE=1"]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
side_states = ["DE=1"]

# DE matters only where D differs from the kept Q, so both orders are searched. Where the relaxed
# capture keeps Q (setup fall_constraint, hold rise_constraint), Q must stay at its rail
[[arc]]
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
side_states = ["IQ=1, D=1", "IQ=1, D=0"]

[[arc]]
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
side_states = ["IQ=0, D=1", "IQ=1, D=0"]

# the pulse captures a 1 and a 0 through D
[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
side_states = ["D moves, DE=1"]

# a clock-enabled register: D and DE each drawn 0 or 1 with equal odds every cycle
[stress]
D = 0.5
DE = 0.5
