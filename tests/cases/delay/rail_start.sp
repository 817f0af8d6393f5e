* sky130_fd_sc_hd__dfxtp_1 CLK to Q fall, written apart from the planner: the clock rises at c1 and
* captures D high, falls 1 ns later, D falls 0.5 ns after that, and the clock rises again at c2 and
* captures the low. The fall is timed from the 50% point of that edge to Q at 50% of VDD, once with
* c2 at c2_rail, where Q has stood at its rail for many nanoseconds, and once at c2_short, where Q
* is still short of it
{{models}}
.param vdd=1.8 ramp={{ramp}} c1={{c1}} c2={{c2_rail}}
.include "{{netlist}}"
xdut clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {c1-ramp/2} 0 {c1+ramp/2} {vdd} {c1+1n-ramp/2} {vdd} {c1+1n+ramp/2} 0
+ {c2-ramp/2} 0 {c2+ramp/2} {vdd})
vd d 0 pwl(0 {vdd} {c1+1.5n-ramp/2} {vdd} {c1+1.5n+ramp/2} 0)
cload q 0 {{load}}

.control
alterparam c2 = {{c2_rail}}
reset
tran {{step}} {{stop_rail}} 0 {{step}}
meas tran start find v(q) at={{start_rail}}
meas tran fall when v(q)=0.9 fall=1 from={{c2_rail}}
let fall_ns = (fall - {{c2_rail}}) * 1e9
echo hand.rail_start = $&start
echo hand.rail_fall = $&fall_ns
destroy all

alterparam c2 = {{c2_short}}
reset
tran {{step}} {{stop_short}} 0 {{step}}
meas tran start find v(q) at={{start_short}}
meas tran fall when v(q)=0.9 fall=1 from={{c2_short}}
let fall_ns = (fall - {{c2_short}}) * 1e9
echo hand.short_start = $&start
echo hand.short_fall = $&fall_ns
quit
.endc
.end
