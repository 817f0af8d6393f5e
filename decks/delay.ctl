* {{name}}: {{timed}}
{{params}}
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran level_low find v({{output}}) at={{before_rise}}
meas tran level_high find v({{output}}) at={{before_fall}}
meas tran level_end find v({{output}}) at={{end}}
meas tran t_rise when v({{output}})={{half}} rise=1 from={{rise_edge}}
meas tran t_rise_low when v({{output}})={{rise_low}} rise=1 from={{rise_edge}}
meas tran t_rise_high when v({{output}})={{rise_high}} rise=1 from={{rise_edge}}
meas tran t_fall when v({{output}})={{half}} fall=1 from={{fall_edge}}
meas tran t_fall_high when v({{output}})={{fall_high}} fall=1 from={{fall_edge}}
meas tran t_fall_low when v({{output}})={{fall_low}} fall=1 from={{fall_edge}}
let cell_rise_ns = (t_rise - {{rise_edge}}) * 1e9
let rise_transition_ns = (t_rise_high - t_rise_low) * 1e9
let cell_fall_ns = (t_fall - {{fall_edge}}) * 1e9
let fall_transition_ns = (t_fall_low - t_fall_high) * 1e9
echo {{name}}.low = $&level_low
echo {{name}}.high = $&level_high
echo {{name}}.end = $&level_end
echo {{name}}.cell_rise = $&cell_rise_ns
echo {{name}}.rise_transition = $&rise_transition_ns
echo {{name}}.cell_fall = $&cell_fall_ns
echo {{name}}.fall_transition = $&fall_transition_ns
destroy all
