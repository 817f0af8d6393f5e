* sky130_fd_sc_hd__dfrtp_4: D high, Q captured high by the clock edge at 0.5 ns; the clock falls
* at 1.5 ns unless chigh, D falls at 2.5 ns unless dhigh, and RESET_B falls at 3.5 ns
{{models}}
.param vdd=1.8 fast=16.6667p ramp={{ramp}} cl={{load}} chigh=0 dhigh=0
.include "{{netlist}}"
xdut clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_4
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+fast} {vdd} 1.5n {vdd} {1.5n+fast} {chigh*vdd})
vd d 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+fast} {dhigh*vdd})
vrst reset_b 0 pwl(0 {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0)
cload q 0 {cl}

.control
alterparam chigh = 0
alterparam dhigh = 0
reset
tran 1p 5n 0 1p
meas tran q_before find v(q) at=3.4n
meas tran q_end find v(q) at=4.9n
meas tran t_half when v(q)=0.9 fall=1 from=3.4n
meas tran t_high when v(q)=1.44 fall=1 from=3.4n
meas tran t_low when v(q)=0.36 fall=1 from=3.4n
let delay_ns = (t_half - 3.5n) * 1e9
let transition_ns = (t_low - t_high) * 1e9
echo clk0_d0.before = $&q_before
echo clk0_d0.end = $&q_end
echo clk0_d0.delay = $&delay_ns
echo clk0_d0.transition = $&transition_ns

alterparam chigh = 0
alterparam dhigh = 1
reset
tran 1p 5n 0 1p
meas tran q_before find v(q) at=3.4n
meas tran q_end find v(q) at=4.9n
meas tran t_half when v(q)=0.9 fall=1 from=3.4n
meas tran t_high when v(q)=1.44 fall=1 from=3.4n
meas tran t_low when v(q)=0.36 fall=1 from=3.4n
let delay_ns = (t_half - 3.5n) * 1e9
let transition_ns = (t_low - t_high) * 1e9
echo clk0_d1.before = $&q_before
echo clk0_d1.end = $&q_end
echo clk0_d1.delay = $&delay_ns
echo clk0_d1.transition = $&transition_ns

alterparam chigh = 1
alterparam dhigh = 0
reset
tran 1p 5n 0 1p
meas tran q_before find v(q) at=3.4n
meas tran q_end find v(q) at=4.9n
meas tran t_half when v(q)=0.9 fall=1 from=3.4n
meas tran t_high when v(q)=1.44 fall=1 from=3.4n
meas tran t_low when v(q)=0.36 fall=1 from=3.4n
let delay_ns = (t_half - 3.5n) * 1e9
let transition_ns = (t_low - t_high) * 1e9
echo clk1_d0.before = $&q_before
echo clk1_d0.end = $&q_end
echo clk1_d0.delay = $&delay_ns
echo clk1_d0.transition = $&transition_ns

alterparam chigh = 1
alterparam dhigh = 1
reset
tran 1p 5n 0 1p
meas tran q_before find v(q) at=3.4n
meas tran q_end find v(q) at=4.9n
meas tran t_half when v(q)=0.9 fall=1 from=3.4n
meas tran t_high when v(q)=1.44 fall=1 from=3.4n
meas tran t_low when v(q)=0.36 fall=1 from=3.4n
let delay_ns = (t_half - 3.5n) * 1e9
let transition_ns = (t_low - t_high) * 1e9
echo clk1_d1.before = $&q_before
echo clk1_d1.end = $&q_end
echo clk1_d1.delay = $&delay_ns
echo clk1_d1.transition = $&transition_ns
quit
.endc
.end
