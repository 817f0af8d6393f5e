* sky130_fd_sc_hd__dlxtp_1: GATE opens at g1 with D low and falls at g2, and D rises off after
* it; Q must stay within 10% of VDD of its low rail from the GATE fall to the end of the watch
{{models}}
.param vdd=1.8 gate_ramp={{gate_ramp}} d_ramp={{d_ramp}} g1={{g1}} g2={{g2}} off={{relaxed}}
.include "{{netlist}}"
xdut d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vvdd vdd 0 {vdd}
vgate gate 0 pwl(0 0 {g1-gate_ramp/2} 0 {g1+gate_ramp/2} {vdd} {g2-gate_ramp/2} {vdd} {g2+gate_ramp/2} 0)
vd d 0 pwl(0 0 {g2+off-d_ramp/2} 0 {g2+off+d_ramp/2} {vdd})
cload q 0 0.5f

.control
setplot const
let h_k = 0
while h_k < {{count}}
  if h_k = 0
    let h_off = {{relaxed}}
  else
    let h_off = {{from}} + (h_k - 1) * {{spacing}}
  end
  alterparam off = $&h_off
  reset
  tran {{step}} {{stop}} 0 {{step}}
  meas tran h_before find v(q) at={{before}}
  meas tran h_peak max v(q) from={{g2}} to={{watch}}
  let h_off_ns = h_off * 1e9
  echo sweep.off.$&h_k = $&h_off_ns
  echo sweep.before.$&h_k = $&h_before
  echo sweep.peak.$&h_k = $&h_peak
  let h_k = h_k + 1
  destroy all
end
quit
.endc
.end
