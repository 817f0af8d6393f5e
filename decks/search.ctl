* {{name}}: least passing off in [{{tight}}, {{relaxed}}], searched from [{{start_lo}}, {{start_hi}}], then
* [{{fall_lo}}, {{fall_hi}}], rule {{rule}}, lazy ends {{lazy_ends}}, reference {{reference}}
{{params}}
* every tran makes a new current plot, so the loop's vectors live in const
setplot const
let s_off = 0
let s_pass = 0
let s_time = 0
let s_delay = 0
let s_edge = 0
let s_read = 0
let s_watch = 0
let s_peak = 0
let s_stop = 0
let s_lo = {{start_lo}}
let s_hi = {{start_hi}}
let s_width = 0
let s_widened = 0
let s_lo_failed = 0
let s_stage = 0
let s_count = 0
let s_reference = 0
let s_error = 0
let s_limited = 0
let s_retries = 0
let s_last = 0
let s_known = 0
let s_hi_passed = 0
let s_span = 0
if s_lo < {{tight}}
  let s_lo = {{tight}}
end
if s_hi > {{relaxed}}
  let s_hi = {{relaxed}}
end
let s_span = s_hi - s_lo

* stage 0 times the relaxed end for the reference delay, 1 tries the upper end of the bracket,
* 2 the lower end, and 3 halves a bracket whose ends are known. A search that takes the reference
* of an earlier one, or whose rule needs none, tries the relaxed end only when its bracket reaches it.
* With lazy ends the bracket is halved first, and an end is tried only once the halving reaches it
if {{times_reference}} = 1
  let {{reference}} = 0
else
  let s_stage = 1
  if {{lazy_ends}} = 1
    let s_stage = 3
  end
  if {{rule}} = 0
    let s_reference = {{reference}}
    if s_reference <= 0
      let s_error = 7
    end
  end
end
while s_stage >= 0
  if s_error > 0
    break
  end
  if s_stage = 0
    let s_off = {{relaxed}}
  else
    if s_stage = 1
      let s_off = s_hi
    else
      if s_stage = 2
        let s_off = s_lo
      else
        let s_off = (s_lo + s_hi) / 2
      end
    end
  end
  alterparam off = $&s_off
  reset
  let s_edge = {{edge}} + {{edge_shift}} * s_off
  let s_read = {{read}} + {{edge_shift}} * s_off
  let s_watch = {{watch}} + {{edge_shift}} * s_off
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
  * rule 0: the output reaches its level by the read, pushed out by at most the degrade;
  * rule 1: it stays within the margin of its rail from the edge to the end of the watch;
  * rule 2: it lies at its level at the read
  let s_pass = 0
  if {{rule}} = 1
    meas tran s_peak {{peak}} v({{output}}) from=$&s_edge to=$&s_watch
    if abs(s_peak - {{want}}) <= {{level_margin}}
      let s_pass = 1
    end
  else
    meas tran s_level find v({{output}}) at=$&s_read
    if abs(s_level - {{want}}) < {{level_margin}}
      if {{rule}} = 2
        let s_pass = 1
      else
        let s_time = -1
        meas tran s_time when v({{output}})={{half}} cross=last from=$&s_edge to=$&s_read
        if s_time < 0
          let s_error = 1
          break
        end
        let s_delay = s_time - s_edge
        if s_stage = 0
          let s_reference = s_delay
          let {{reference}} = s_delay
        end
        if s_delay <= {{degrade}} * s_reference
          let s_pass = 1
        end
      end
    end
  end

  if s_off >= {{relaxed}}
    if s_pass = 0
      let s_error = 2
      break
    end
    let s_known = 1
    if s_hi >= {{relaxed}}
      let s_hi_passed = 1
    end
  end
  if s_stage = 0
    if s_hi >= {{relaxed}}
      let s_stage = 2
    else
      let s_stage = 1
    end
    if {{lazy_ends}} = 1
      let s_stage = 3
    end
  else
    if s_stage = 1
      if s_pass = 1
        let s_hi_passed = 1
        let s_stage = 2
        if s_lo_failed = 1
          let s_stage = 3
        end
      else
        * the boundary lies above the bracket: move it up by its width, and the old upper
        * end, which failed, becomes the lower one. Past the allowed moves the bracket runs
        * from that end to the upper fallback end, and past that to the relaxed end
        let s_widened = s_widened + 1
        let s_width = s_span
        let s_lo = s_hi
        let s_lo_failed = 1
        let s_hi_passed = 0
        let s_hi = s_hi + s_width
        if s_widened > {{widenings}}
          let s_hi = {{relaxed}}
          if s_widened = {{widenings}} + 1
            if {{fall_hi}} > s_lo
              let s_hi = {{fall_hi}}
            end
          end
        end
        if s_hi >= {{relaxed}}
          let s_hi = {{relaxed}}
          if s_known = 1
            let s_hi_passed = 1
            let s_stage = 3
          end
        end
      end
    else
      if s_stage = 2
        if s_pass = 0
          let s_lo_failed = 1
          let s_stage = 3
        else
          if s_lo <= {{tight}}
            if {{tight_may_pass}} = 0
              let s_error = 3
              break
            end
            let s_hi = s_lo
            let s_limited = 1
            break
          end
          * the boundary lies below the bracket: move it down by its width, and past the
          * allowed moves try the lower fallback end, and past that the tight end
          let s_widened = s_widened + 1
          let s_width = s_span
          let s_hi = s_lo
          let s_hi_passed = 1
          let s_lo_failed = 0
          let s_lo = s_lo - s_width
          if s_widened > {{widenings}}
            let s_lo = {{tight}}
            if s_widened = {{widenings}} + 1
              if {{fall_lo}} < s_hi
                let s_lo = {{fall_lo}}
              end
            end
          end
          if s_lo < {{tight}}
            let s_lo = {{tight}}
          end
        end
      else
        if s_pass = 1
          let s_hi = s_off
          let s_hi_passed = 1
        else
          let s_lo = s_off
          let s_lo_failed = 1
        end
      end
    end
  end
  * a bracket set from a start and its offset below differs from the tolerance by rounding.
  * An end that no transient has tried yet is tried before the search ends
  if s_stage = 3
    if s_hi - s_lo <= {{tolerance}} * 1.000001
      if s_hi_passed = 0
        let s_stage = 1
      else
        if s_lo_failed = 0
          let s_stage = 2
        else
          break
        end
      end
    end
  end
  * a tran's plot is no longer needed once it is measured, and kept plots slow every later tran
  destroy all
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
echo {{name}}.widened = $&s_widened
echo {{name}}.reference = $&s_reference_ns
