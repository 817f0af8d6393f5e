* {{name}}: charge over swing on a rising then a falling edge of {{pin}}
{{params}}
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran q_rise integ i({{source}}) from={{rise_from}} to={{rise_to}}
meas tran q_fall integ i({{source}}) from={{fall_from}} to={{fall_to}}
let c_rise_pf = abs(q_rise) / {{vdd}} * 1e12
let c_fall_pf = abs(q_fall) / {{vdd}} * 1e12
echo {{name}}.rise = $&c_rise_pf
echo {{name}}.fall = $&c_fall_pf
destroy all
