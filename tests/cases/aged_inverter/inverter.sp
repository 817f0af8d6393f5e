* sky130_fd_sc_hd__inv_1 at its smallest slew and largest load ({{label}})
{{models_block}}
.include "{{netlist}}"
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0

* A rises at 1 ns and falls at 6 ns, each a linear ramp of the slew over 0.6
vin a 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
cload y 0 {{load}}

.control
tran {{step}} 11n 0 {{step}}
meas tran t_in_rise when v(a)={{half}} rise=1
meas tran t_out_fall when v(y)={{half}} fall=1
meas tran t_in_fall when v(a)={{half}} fall=1
meas tran t_out_rise when v(y)={{half}} rise=1
let fall_ps = (t_out_fall - t_in_rise) * 1e12
let rise_ps = (t_out_rise - t_in_fall) * 1e12
echo inverter.cell_fall = $&fall_ps
echo inverter.cell_rise = $&rise_ps
quit
.endc
.end
