* sky130_fd_sc_hd__dfrtp_4 removal: D high, a clock pulse loads a 1 into Q, RESET_B falls with its
* 50% point at fall and clears Q, the capture edge comes off before RESET_B rises at release, and Q
* must stay within 10% of VDD of ground from the capture to the end of the watch
{{models}}
.param vdd=1.8 aux={{aux}} clock_ramp={{clock_ramp}} reset_ramp={{reset_ramp}} off=0
.param c1={{c1}} c2={{c2}} fall={{fall}} release={{release}}
.include "{{netlist}}"
xdut clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_4
vvdd vdd 0 {vdd}
vd d 0 {vdd}
vclk clk 0 pwl(0 0 {c1-aux/2} 0 {c1+aux/2} {vdd} {c2-aux/2} {vdd} {c2+aux/2} 0
+ {release-off-clock_ramp/2} 0 {release-off+clock_ramp/2} {vdd})
vrst reset_b 0 pwl(0 {vdd} {fall-aux/2} {vdd} {fall+aux/2} 0 {release-reset_ramp/2} 0 {release+reset_ramp/2} {vdd})
cload q 0 0.5f

.control
setplot const
let h_k = 0
compose h_offsets values {{offsets}}
while h_k < {{count}}
  let h_off = h_offsets[h_k]
  alterparam off = $&h_off
  reset
  let h_edge = {{release}} - h_off
  let h_watch = {{watch}} - h_off
  let h_stop = h_watch + 50e-12
  tran 20p $&h_stop 0 20p
  meas tran h_before find v(q) at={{before}}
  meas tran h_cleared find v(q) at={{cleared}}
  meas tran h_peak max v(q) from=$&h_edge to=$&h_watch
  let h_off_ps = h_off * 1e12
  echo sweep.off.$&h_k = $&h_off_ps
  echo sweep.before.$&h_k = $&h_before
  echo sweep.cleared.$&h_k = $&h_cleared
  echo sweep.peak.$&h_k = $&h_peak
  let h_k = h_k + 1
  destroy all
end
quit
.endc
.end
