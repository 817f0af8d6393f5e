* sky130_fd_sc_hd__dlxtp_1: D stands at 1 and GATE rises at g1 and stays high, so that Q rises and
* settles, and Q follows D as it falls at t_d
{{models}}
.param vdd=1.8 ramp={{ramp}} g1={{g1}} t_d={{t_d}}
.include "{{netlist}}"
xdut d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vvdd vdd 0 {vdd}
vgate gate 0 pwl(0 0 {g1-ramp/2} 0 {g1+ramp/2} {vdd})
vd d 0 pwl(0 {vdd} {t_d-ramp/2} {vdd} {t_d+ramp/2} 0)
cload q 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran h_before find v(q) at={{before}}
meas tran h_time when v(q)=0.9 fall=1 from={{t_d}}
let h_delay_ns = (h_time - {{t_d}}) * 1e9
echo hand.before = $&h_before
echo hand.delay = $&h_delay_ns
quit
.endc
.end
