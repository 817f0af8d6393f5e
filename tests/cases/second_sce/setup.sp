* sky130_fd_sc_hd__sdfxtp_2: D and SCD held apart, SCE high while the clock rises at 1 ns so that
* Q takes SCD, then SCE falls at 5 ns and the clock rises off later, so that Q takes D
{{models}}
.param vdd=1.8 clock_ramp={{clock_ramp}} sce_ramp={{sce_ramp}} off={{relaxed}}
.include "{{netlist}}"
xdut clk d scd sce 0 0 vdd vdd q sky130_fd_sc_hd__sdfxtp_2
vvdd vdd 0 {vdd}
vd d 0 {{d}}
vscd scd 0 {{scd}}
vsce sce 0 pwl(0 {vdd} {5n-sce_ramp/2} {vdd} {5n+sce_ramp/2} 0)
vclk clk 0 pwl(0 0 {1n-clock_ramp/2} 0 {1n+clock_ramp/2} {vdd} {2.5n-clock_ramp/2} {vdd} {2.5n+clock_ramp/2} 0
+ {5n+off-clock_ramp/2} 0 {5n+off+clock_ramp/2} {vdd})
cload q 0 0.5f

.control
* every tran makes a new current plot, so the loop's vectors live in const
setplot const
let h_off = {{relaxed}}
let h_edge = 5n + h_off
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
if abs(h_level - {{want}}) < 0.18
  meas tran h_time when v(q)=0.9 cross=last from=$&h_edge to=$&h_read
  let h_delay_ns = (h_time - h_edge) * 1e9
end
echo relaxed.before = $&h_before
echo relaxed.level = $&h_level
echo relaxed.delay = $&h_delay_ns

* sweep around the searched value
while h_k < {{count}}
  let h_off = {{from}} + h_k * {{spacing}}
  let h_edge = 5n + h_off
  let h_read = h_edge + 1.5n
  let h_stop = h_read + 50p
  alterparam off = $&h_off
  reset
  tran {{step}} $&h_stop 0 {{step}}
  meas tran h_before find v(q) at={{before}}
  meas tran h_level find v(q) at=$&h_read
  let h_delay_ns = -1
  if abs(h_level - {{want}}) < 0.18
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
