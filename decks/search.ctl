* {{name}}: least passing off in [{{tight}}, {{relaxed}}]
{{params}}
* every tran makes a new current plot, so the loop's vectors live in const
setplot const
let s_off = 0
let s_pass = 0
let s_time = 0
let s_delay = 0
let s_edge = 0
let s_read = 0
let s_stop = 0
let s_lo = {{tight}}
let s_hi = {{relaxed}}
let s_stage = 0
let s_count = 0
let s_reference = 0
let s_error = 0
let s_limited = 0
let s_retries = 0
let s_last = 0
while s_stage >= 0
  if s_stage = 0
    let s_off = s_hi
  else
    if s_stage = 1
      let s_off = s_lo
    else
      let s_off = (s_lo + s_hi) / 2
    end
  end
  alterparam off = $&s_off
  reset
  let s_edge = {{edge}} + {{edge_shift}} * s_off
  let s_read = {{read}} + {{edge_shift}} * s_off
  let s_stop = {{stop}} + {{edge_shift}} * s_off
  tran {{step}} $&s_stop 0 {{step}}
  let s_count = s_count + 1

  * ngspice can stop short with "timestep too small" at an ordinary edge; such a
  * transient runs once more with half the largest step, and a second stop ends the search.
  * tran takes its stop time to 6 digits, hence the relative margin
  let s_last = time[length(time) - 1]
  if s_last < 0.99999 * s_stop
    let s_retries = s_retries + 1
    tran {{step}} $&s_stop 0 {{retry_step}}
    let s_last = time[length(time) - 1]
    if s_last < 0.99999 * s_stop
      let s_error = 5
      break
    end
  end
  let s_pass = 0
  meas tran s_level find v({{output}}) at=$&s_read
  if abs(s_level - {{want}}) < {{level_margin}}
    let s_time = -1
    meas tran s_time when v({{output}})={{half}} cross=last from=$&s_edge to=$&s_read
    if s_time < 0
      let s_error = 1
      break
    end
    let s_delay = s_time - s_edge
    if s_stage = 0
      let s_reference = s_delay
    end
    if s_delay <= {{degrade}} * s_reference
      let s_pass = 1
    end
  end
  if s_stage = 0
    if s_pass = 0
      let s_error = 2
      break
    end
    let s_stage = 1
  else
    if s_stage = 1
      if s_pass = 1
        if {{tight_may_pass}} = 0
          let s_error = 3
          break
        end
        let s_hi = s_lo
        let s_limited = 1
        break
      end
      let s_stage = 2
    else
      if s_pass = 1
        let s_hi = s_off
      else
        let s_lo = s_off
      end
    end
  end
  if s_hi - s_lo <= {{tolerance}}
    break
  end
  if s_count >= {{max_transients}}
    let s_error = 4
    break
  end
end
let s_result_ns = s_hi * 1e9
let s_reference_ns = s_reference * 1e9
if s_error = 0
  echo {{name}} = $&s_result_ns
else
  echo {{name}} = failed
end
echo {{name}}.error = $&s_error
echo {{name}}.transients = $&s_count
echo {{name}}.limited = $&s_limited
echo {{name}}.retries = $&s_retries
echo {{name}}.reference = $&s_reference_ns
