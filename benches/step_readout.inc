* OUT and the baseline before and after each step, and OUT's peak between
.control
let k = 1
while k < 3
  let tstep = tstart + k*period + thigh + 0.3u
  let tfinal = tstart + (k+1)*period - 20n
  meas tran before find v(out) at=$&tstep
  meas tran final find v(out) at=$&tfinal
  meas tran peak max v(out) from=$&tstep to=$&tfinal
  meas tran vobbefore find v(vob) at=$&tstep
  meas tran vobafter find v(vob) at=$&tfinal
  echo "baseline_before_$&k = $&vobbefore"
  echo "baseline_after_$&k = $&vobafter"
  echo "step_before_$&k = $&before"
  echo "step_final_$&k = $&final"
  echo "step_peak_$&k = $&peak"
  unlet before final peak vobbefore vobafter
  let k = k + 1
end
.endc
