* {{name}}: Q captured high, then cleared by the reset edge at {{edge}}
{{params}}
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran level_before find v({{output}}) at={{before}}
meas tran level_end find v({{output}}) at={{end}}
meas tran t_fall when v({{output}})={{half}} fall=1 from={{before}}
meas tran t_fall_high when v({{output}})={{fall_high}} fall=1 from={{before}}
meas tran t_fall_low when v({{output}})={{fall_low}} fall=1 from={{before}}
let cell_fall_ns = (t_fall - {{edge}}) * 1e9
let fall_transition_ns = (t_fall_low - t_fall_high) * 1e9
echo {{name}}.before = $&level_before
echo {{name}}.end = $&level_end
echo {{name}}.cell_fall = $&cell_fall_ns
echo {{name}}.fall_transition = $&fall_transition_ns
destroy all
