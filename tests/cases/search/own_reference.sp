* sky130_fd_sc_hd__dfxtp_1 setup of a rising D: the clock captures Q low at c1, D rises at t_d and the
* clock rises again off after it; off is bisected between tight and relaxed against the CLK to Q delay
* at relaxed, with its own reference
{{models}}
.param vdd=1.8 clock_ramp={{clock_ramp}} data_ramp={{data_ramp}} c1={{c1}} c2={{c2}} t_d={{t_d}} off=0
.include "{{netlist}}"
xdut clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {c1-clock_ramp/2} 0 {c1+clock_ramp/2} {vdd} {c2-clock_ramp/2} {vdd} {c2+clock_ramp/2} 0
+ {t_d+off-clock_ramp/2} 0 {t_d+off+clock_ramp/2} {vdd})
vd d 0 pwl(0 0 {t_d-data_ramp/2} 0 {t_d+data_ramp/2} {vdd})
cload q 0 {{load}}

.control
* vectors made before a tran are lost from its new plot unless they live in const
setplot const
let h_lo = {{tight}}
let h_hi = {{relaxed}}
let h_off = 0
let h_stage = 0
let h_count = 0
let h_error = 0
let h_reference = 0
let h_before = 0
let h_pass = 0
let h_capture = 0
let h_start = 0
let h_read = 0
let h_stop = 0
let h_cross = 0
let h_delay = 0
let h_last = 0

* stage 0 the relaxed end, 1 the tight end, 2 halving
while h_stage < 3
  if h_stage = 0
    let h_off = {{relaxed}}
  else
    if h_stage = 1
      let h_off = {{tight}}
    else
      let h_off = (h_lo + h_hi) / 2
    end
  end
  alterparam off = $&h_off
  reset
  let h_capture = {{t_d}} + h_off
  let h_start = h_capture - {{clock_ramp}} / 2
  let h_read = h_capture + {{read_after}}
  let h_stop = h_read + 50e-12
  tran {{step}} $&h_stop 0 {{step}}
  let h_count = h_count + 1
  let h_last = time[length(time) - 1]
  if h_last < 0.99999 * h_stop
    let h_error = 5
    break
  end

  meas tran h_q_start find v(q) at=$&h_start
  if abs(h_q_start) > h_before
    let h_before = abs(h_q_start)
  end
  meas tran h_level find v(q) at=$&h_read
  let h_pass = 0
  if abs(h_level - 1.8) < 0.18
    meas tran h_cross when v(q)=0.9 cross=last from=$&h_capture to=$&h_read
    let h_delay = h_cross - h_capture
    if h_stage = 0
      let h_reference = h_delay
    end
    if h_delay <= 1.10 * h_reference
      let h_pass = 1
    end
  end

  if h_stage = 0
    if h_pass = 0
      let h_error = 2
      break
    end
    let h_stage = 1
  else
    if h_stage = 1
      if h_pass = 1
        let h_error = 3
        break
      end
      let h_stage = 2
    else
      if h_pass = 1
        let h_hi = h_off
      else
        let h_lo = h_off
      end
      if h_hi - h_lo <= 0.5e-12
        break
      end
    end
  end
  destroy all
end

let h_value_ns = h_hi * 1e9
let h_reference_ns = h_reference * 1e9
echo hand.value = $&h_value_ns
echo hand.reference = $&h_reference_ns
echo hand.before = $&h_before
echo hand.transients = $&h_count
echo hand.error = $&h_error
quit
.endc
.end
