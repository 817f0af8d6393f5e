* inv_1 delay, pmos shift {shift_mV} mV, input slew {slew_ns} ns
.include {root}/models.sp
.include {netlist}

vpwr vpwr 0 1.6
vgnd vgnd 0 0
vin a 0 pwl(0 0 {rise_start} 0 {rise_end} 1.6 {fall_start} 1.6 {fall_end} 0)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 {first_load}

.control
foreach load {loads}
  alter cload = $load
  tran {step} {stop} 0 {step}
  meas tran a_rise when v(a)=0.8 rise=1
  meas tran a_fall when v(a)=0.8 fall=1
  meas tran y_fall when v(y)=0.8 fall=1
  meas tran y_rise when v(y)=0.8 rise=1
  meas tran y_low find v(y) at={fall_start}
  meas tran y_end find v(y) at={end_check}
  let cell_fall = y_fall - a_rise
  let cell_rise = y_rise - a_fall
  echo "result $load $&cell_fall $&cell_rise $&y_low $&y_end"
  destroy all
end
.endc
.end
