* test deck written for the second simulation of the edfxtp_1 DE constraints, apart from the
* project's planner: the clock rises at 1 ns with DE high and D at {{iq}}, so that Q takes it; D
* moves to the other level at 1.5 ns, the clock falls at 2.5 ns, DE makes its timed edge at 5 ns,
* and the clock rises again at 5 ns + ks * off (ks 1 for a setup, -1 for a hold)
{{models}}
.param vdd=1.8 clock_ramp={{clock_ramp}} de_ramp={{de_ramp}} off=0 ks={{sgn}}
.include "{{netlist}}"
xdut clk d de 0 0 vdd vdd q sky130_fd_sc_hd__edfxtp_1
vvdd vdd 0 {vdd}
vd d 0 pwl(0 {{iq}} 1.49n {{iq}} 1.51n {{not_iq}})
vde de 0 pwl({{de_pwl}})
vclk clk 0 pwl(0 0 {1n-clock_ramp/2} 0 {1n+clock_ramp/2} {vdd} {2.5n-clock_ramp/2} {vdd} {2.5n+clock_ramp/2} 0
+ {5n+ks*off-clock_ramp/2} 0 {5n+ks*off+clock_ramp/2} {vdd})
cload q 0 0.5f

.control
* every tran makes a new current plot, so the loop's vectors live in const
setplot const
let h_k = 0
while h_k < {{count}}
  let h_off = {{from}} + h_k * {{spacing}}
  let h_edge = 5n + {{sgn}} * h_off
  let h_read = h_edge + 1n
  let h_watch = h_read + 2n
  let h_stop = h_read + {{window}}
  alterparam off = $&h_off
  reset
  tran {{step}} $&h_stop 0 {{step}}
  meas tran h_before find v(q) at=4n
  meas tran h_peak {{peak}} v(q) from=$&h_edge to=$&h_watch
  meas tran h_late {{peak}} v(q) from=$&h_read to=$&h_stop
  let h_off_ns = h_off * 1e9
  echo sweep.off.$&h_k = $&h_off_ns
  echo sweep.before.$&h_k = $&h_before
  echo sweep.peak.$&h_k = $&h_peak
  echo sweep.late.$&h_k = $&h_late
  let h_k = h_k + 1
end
quit
.endc
.end
