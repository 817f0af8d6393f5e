* sky130_fd_sc_hd__dlxtp_1 hold probe, tt_025C_1v80, {{case}}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.param vdd=1.8 cl={{load}} off={{off}} dlev={{dlev}}
.param rg={{ramp_gate}} rd={{ramp_data}}
.param tgr={{gate_rise}} tdr={{data_set}} tg={{gate_fall}}
.include /tmp/probe/extracted/sky130_fd_sc_hd__dlxtp_1.spice
xdut d gate vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtp_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* d starts at dlev, moves to the held level at tdr, returns at tg+off
vgate gate 0 pwl(0 0 {tgr-rg/2} 0 {tgr+rg/2} {vdd} {tg-rg/2} {vdd} {tg+rg/2} 0)
vdata d 0 pwl(0 {dlev} {tdr-rd/2} {dlev} {tdr+rd/2} {vdd-dlev}
+ {tg+off-rd/2} {vdd-dlev} {tg+off+rd/2} {dlev})
cload q 0 {cl}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran qread find v(q) at={{read}}
meas tran qend find v(q) at={{stop}}
meas tran qmin min v(q) from={{gate_fall}} to={{stop}}
meas tran qmax max v(q) from={{gate_fall}} to={{stop}}
meas tran qmin_at min_at v(q) from={{gate_fall}} to={{stop}}
meas tran qmax_at max_at v(q) from={{gate_fall}} to={{stop}}
meas tran sread find v(xdut.a_560_47) at={{read}}
meas tran smin min v(xdut.a_560_47) from={{gate_fall}} to={{stop}}
meas tran smax max v(xdut.a_560_47) from={{gate_fall}} to={{stop}}
meas tran tlast find time at={{stop}}
{{save}}
quit
.endc
.end
