* {{name}}: off from {{from}} in {{count}} steps of {{spacing}}, after the relaxed end {{relaxed}}
{{params}}
setplot const
let w_edge = 0
let w_read = 0
let w_stop = 0
let w_k = 0
let w_off = {{relaxed}}
let w_edge = {{edge}} + {{edge_shift}} * w_off
let w_read = {{read}} + {{edge_shift}} * w_off
let w_stop = {{stop}} + {{edge_shift}} * w_off
alterparam off = {{relaxed}}
reset
tran {{step}} $&w_stop 0 {{step}}
meas tran w_time when v({{output}})={{half}} cross=last from=$&w_edge to=$&w_read
let w_reference_ns = (w_time - w_edge) * 1e9
echo {{name}}.reference = $&w_reference_ns
destroy all
while w_k < {{count}}
  let w_off = {{from}} + w_k * {{spacing}}
  alterparam off = $&w_off
  reset
  let w_edge = {{edge}} + {{edge_shift}} * w_off
  let w_read = {{read}} + {{edge_shift}} * w_off
  let w_stop = {{stop}} + {{edge_shift}} * w_off
  tran {{step}} $&w_stop 0 {{step}}
  meas tran w_level find v({{output}}) at=$&w_read
  let w_delay_ns = -1
  if abs(w_level - {{want}}) < {{level_margin}}
    meas tran w_time when v({{output}})={{half}} cross=last from=$&w_edge to=$&w_read
    let w_delay_ns = (w_time - w_edge) * 1e9
  end
  let w_off_ns = w_off * 1e9
  echo {{name}}.off.$&w_k = $&w_off_ns
  echo {{name}}.level.$&w_k = $&w_level
  echo {{name}}.delay.$&w_k = $&w_delay_ns
  let w_k = w_k + 1
  destroy all
end
