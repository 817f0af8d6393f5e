# test case: the sdfxtp_2 description with no level for SCD
name = "sky130_fd_sc_hd__sdfxtp_2"
kind = "flip_flop"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "SCD"
direction = "input"

[[pin]]
name = "SCE"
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
next_state = "(D&!SCE) | (SCD&SCE)"

# Side states name the level of every data pin that stands still while the searched or moving pin
# switches: 0, 1, or 'opposite', the level opposite to the value the moving pin brings. A delay
# state also names the pin that moves. Each table point takes the worst of its states.

# the captured value reaches Q from D, from SCD, or as SCE picks between them
[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = [
    "D moves, SCE=0, SCD=0",
    "D moves, SCE=0, SCD=1",
    "SCD moves, SCE=1, D=0",
    "SCD moves, SCE=1, D=1",
    "SCE moves, D=0, SCD=1",
    "SCE moves, D=1, SCD=0",
]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
side_states = ["SCE=0, SCD=opposite"]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
side_states = ["SCE=0, SCD=opposite"]

[[arc]]
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
side_states = ["SCE=1, D=opposite"]

[[arc]]
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
side_states = ["SCE=1, D=opposite"]

# SCE moves the captured value only where D and SCD differ, so both orders are searched
[[arc]]
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
side_states = ["D=1"]

[[arc]]
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
side_states = ["D=1, SCD=0", "D=0, SCD=1"]

# the pulse captures a 1 and a 0 through D
[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
side_states = ["D moves, SCE=0, SCD=opposite"]

# functional mode, which a product spends nearly all its life in: scan enable held low
[stress]
D = 0.5
SCD = 0.5
SCE = 0.0
