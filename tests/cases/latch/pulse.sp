* sky130_fd_sc_hd__dlxtp_1: GATE opens at g1 with D low and shuts at g2, D rises at t_d, and a
* GATE pulse of width w from g3 must pass the 1 to Q and leave Q holding it
{{models}}
.param vdd=1.8 ramp={{ramp}} g1={{g1}} g2={{g2}} g3={{g3}} t_d={{t_d}} w=1n
.include "{{netlist}}"
xdut d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vvdd vdd 0 {vdd}
vgate gate 0 pwl(0 0 {g1-ramp/2} 0 {g1+ramp/2} {vdd} {g2-ramp/2} {vdd} {g2+ramp/2} 0
+ {g3-ramp/2} 0 {g3+ramp/2} {vdd} {g3+w-ramp/2} {vdd} {g3+w+ramp/2} 0)
vd d 0 pwl(0 0 {t_d-ramp/2} 0 {t_d+ramp/2} {vdd})
cload q 0 0.5f

.control
setplot const
let h_k = 0
while h_k < {{count}}
  if h_k = 0
    let h_w = {{wide}}
  else
    let h_w = {{from}} + (h_k - 1) * {{spacing}}
  end
  alterparam w = $&h_w
  reset
  tran {{step}} {{stop}} 0 {{step}}
  meas tran h_before find v(q) at={{before}}
  meas tran h_level find v(q) at={{read}}
  let h_delay_ns = -1
  if h_level > 0.9
    meas tran h_time when v(q)=0.9 cross=last from={{g3}} to={{read}}
    let h_delay_ns = (h_time - {{g3}}) * 1e9
  end
  let h_w_ns = h_w * 1e9
  echo sweep.width.$&h_k = $&h_w_ns
  echo sweep.before.$&h_k = $&h_before
  echo sweep.level.$&h_k = $&h_level
  echo sweep.delay.$&h_k = $&h_delay_ns
  let h_k = h_k + 1
  destroy all
end
quit
.endc
.end
