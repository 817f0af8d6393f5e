* sky130_fd_sc_hd__dfrtp_4: D high, Q captured high by a clock pulse, then RESET_B low for
* the width between its 50% points, once at the searched width and once 0.5 ps narrower
{{models}}
.param vdd=1.8 ramp={{ramp}} width=1n
.include "{{netlist}}"
xdut clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_4
vvdd vdd 0 {vdd}
vd d 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0)
vrst reset_b 0 pwl(0 {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0 {3n+width-ramp/2} 0 {3n+width+ramp/2} {vdd})
cload q 0 0.5f

.control
alterparam width = {{wide}}
reset
tran 1p {{stop}} 0 1p
meas tran q_before find v(q) at=2.9n
meas tran q_read find v(q) at={{wide_read}}
echo wide.before = $&q_before
echo wide.read = $&q_read

alterparam width = {{narrow}}
reset
tran 1p {{stop}} 0 1p
meas tran q_before find v(q) at=2.9n
meas tran q_read find v(q) at={{narrow_read}}
echo narrow.before = $&q_before
echo narrow.read = $&q_read
quit
.endc
.end
