* stress of {{cell}}: {{cycles}} clock cycles, tt models at {{vdd}} V and {{temperature}} C
{{models_block}}
.include "{{netlist}}"
xdut {{ports}} {{cell}}
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0

* the clock falls at the start of each cycle and rises half a period later; a flip-flop's data
* change as it falls and a latch's as it rises, so that neither is near its capture
vclk {{clock}} 0 pulse(0 {{vdd}} {{clock_rise}} {{edge}} {{edge}} {{clock_high}} {{period}})
{{data_sources}}

* one source per PMOS, 1 while its gate is more than half the supply below its source or drain
{{stress_sources}}

.control
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
quit
.endc
.end
