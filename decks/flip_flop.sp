* {{cell}} at {{corner}}, shift {{shift_mV}} mV
{{models_block}}
.param vdd={{vdd}}
.param cl=1f off=0 {{data_params}}
.param c1=1n c2=2n c3=3n c4=4n c5=5n d1=10n d2=20n
.param r1=10p r2=10p r3=10p r4=10p r5=10p q1=10p q2=10p
.param kc2=0 kc3=0 kc4=0 kd1=0 kd2=0
.param blev={{reset_inactive}} b1=30n b2=40n s1=10p s2=10p kb1=0 kb2=0
.include "{{netlist}}"
xdut {{ports}} {{cell}}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* each edge has its own 50% time and full ramp; a search moves the clock edge c2 or c4, the
* capture edge c3 with the edges after it, the data edge d1 or d2, or the reset edge b2, by off.
* The data edges move the pin whose mov_ is 1; every other data pin stands at its lev_. Where
* next_state reads the state, every data pin starts at its pre_ and moves to its lev_ at dp
vclk {{clock}} 0 pwl(0 0
+ {c1-r1/2} 0 {c1+r1/2} {vdd}
+ {c2-kc2*off-r2/2} {vdd} {c2-kc2*off+r2/2} 0
+ {c3+kc3*off-r3/2} 0 {c3+kc3*off+r3/2} {vdd}
+ {c4+(kc3+kc4)*off-r4/2} {vdd} {c4+(kc3+kc4)*off+r4/2} 0
+ {c5+kc3*off-r5/2} 0 {c5+kc3*off+r5/2} {vdd})
{{data_sources}}
{{reset_source}}cload {{output}} 0 {cl}

.control
{{control}}
quit
.endc
.end
