* edfxtp_1 enable probe, {{case}}, clk slew {{clock_slew}} ns, de slew {{enable_slew}} ns
{{models_block}}
.param vdd=1.8 off=0
.include "{{netlist}}"
xdut clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

vclk clk 0 pwl({{clock_pwl}})
vd d 0 pwl({{data_pwl}})
vde de 0 pwl({{enable_pwl}})
cload q 0 {{load}}

.control
set wr_singlescale
set wr_vecnames
{{control}}
quit
.endc
.end
