* the including deck runs the transient, defines s1 and stop, and saves v(s1p), v(s1n), v(p2), v(clk) and v(vdd)

* edges of the held phase 2
let final_begin = stop - 2e-6
meas tran supply avg v(vdd) from=$&final_begin to=$&stop
let threshold = supply/2
meas tran clock_fall when v(clk)=$&threshold fall=last
meas tran phase2_start when v(p2)=$&threshold rise=last

* state before the step
let before = clock_fall - 10e-9
meas tran start_s1_v find s1 at=$&before
meas tran start_p find v(s1p) at=$&before
meas tran start_n find v(s1n) at=$&before
let start_out_v = start_p
if start_n > start_p
  let start_out_v = start_n
end

* final value and the drift that is left of the tail
meas tran final_s1_v avg s1 from=$&final_begin to=$&stop
let early_begin = stop - 12e-6
let early_end = stop - 10e-6
meas tran early_s1 avg s1 from=$&early_begin to=$&early_end
let step_v = final_s1_v - start_s1_v
let band = 0.0005*abs(step_v)
let drift_uv = (final_s1_v - early_s1)*1e6

* last exit from the band
let error = abs(s1 - final_s1_v) - band
meas tran last_out when error=0 cross=last
let settle_ns = (last_out - phase2_start)*1e9
let error_end = error[length(error) - 1]

print start_out_v start_s1_v final_s1_v step_v drift_uv settle_ns
* the hold is too short if s1 still moves by a tenth of the band over its last 10 us
if abs(drift_uv*1e-6) > band/10
  echo Error: int1 still drifts at the end of the held phase 2
end
if error_end > 0 or last_out < phase2_start
  echo Error: int1 never stayed inside the band
end
