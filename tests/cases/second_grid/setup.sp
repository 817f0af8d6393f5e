* sky130_fd_sc_hd__dfxtp_1: the clock captures D low at c1 and falls at c2, D rises at t_data, and the
* clock rises again off later, which must take the 1
{{models}}
.param vdd=1.8 clock_ramp={{clock_ramp}} d_ramp={{d_ramp}} c1={{c1}} c2={{c2}} t_data={{t_data}} off={{relaxed}}
.include "{{netlist}}"
xdut clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vvdd vdd 0 {vdd}
vd d 0 pwl(0 0 {t_data-d_ramp/2} 0 {t_data+d_ramp/2} {vdd})
vclk clk 0 pwl(0 0 {c1-clock_ramp/2} 0 {c1+clock_ramp/2} {vdd} {c2-clock_ramp/2} {vdd} {c2+clock_ramp/2} 0
+ {t_data+off-clock_ramp/2} 0 {t_data+off+clock_ramp/2} {vdd})
cload q 0 0.5f

.control
* every tran makes a new current plot, so the loop's vectors live in const
setplot const
let h_off = {{relaxed}}
let h_edge = {{t_data}} + h_off
let h_read = h_edge + 1.5n
let h_stop = h_read + 50p
let h_k = 0
let h_delay_ns = -1

* relaxed offset
alterparam off = $&h_off
reset
tran {{step}} $&h_stop 0 {{step}}
meas tran h_before find v(q) at={{before}}
meas tran h_level find v(q) at=$&h_read
let h_delay_ns = -1
if abs(h_level - 1.8) < 0.18
  meas tran h_time when v(q)=0.9 cross=last from=$&h_edge to=$&h_read
  let h_delay_ns = (h_time - h_edge) * 1e9
end
echo relaxed.before = $&h_before
echo relaxed.level = $&h_level
echo relaxed.delay = $&h_delay_ns

* sweep around the written value
while h_k < {{count}}
  let h_off = {{from}} + h_k * {{spacing}}
  let h_edge = {{t_data}} + h_off
  let h_read = h_edge + 1.5n
  let h_stop = h_read + 50p
  alterparam off = $&h_off
  reset
  tran {{step}} $&h_stop 0 {{step}}
  meas tran h_before find v(q) at={{before}}
  meas tran h_level find v(q) at=$&h_read
  let h_delay_ns = -1
  if abs(h_level - 1.8) < 0.18
    meas tran h_time when v(q)=0.9 cross=last from=$&h_edge to=$&h_read
    let h_delay_ns = (h_time - h_edge) * 1e9
  end
  let h_off_ns = h_off * 1e9
  echo sweep.off.$&h_k = $&h_off_ns
  echo sweep.before.$&h_k = $&h_before
  echo sweep.level.$&h_k = $&h_level
  echo sweep.delay.$&h_k = $&h_delay_ns
  let h_k = h_k + 1
end
quit
.endc
.end
