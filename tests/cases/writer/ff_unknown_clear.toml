name = "sky130_fd_sc_hd__dfrtp_4"
kind = "flip_flop"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "RESET_B"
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
next_state = "D"
clear = "!RESET"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

# Q can only fall on clear, so the kit gives cell_fall and fall_transition alone
[[arc]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"

[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"

[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"

[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"

# the low pulse alone, which clears Q
[[arc]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"

# reset is asserted only at power-up, which the stress run does not cover
[stress]
D = 0.5
RESET_B = 1.0
