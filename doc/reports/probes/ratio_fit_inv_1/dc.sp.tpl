* inv_1 switching point, pmos shift {shift_mV} mV
.include {root}/models.sp
.include {netlist}

vpwr vpwr 0 1.6
vgnd vgnd 0 0
vin a 0 0
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1

.control
dc vin 0 1.6 0.1m
meas dc switch when v(y)=0.8
echo "result $&switch"
.endc
.end
