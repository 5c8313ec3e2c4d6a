* Offset before the search, read over the microsecond before cal rises, and after calibration,
* read in a window that starts 1 us after READY rises. The run stops with exit status 1, and
* prints no offset, when READY is not high by the
* end, falls again, or cal rises more than once (a restarted search).
.control
save v(vref) v(ready) v(vddd) v(xdut.cal) v(xdut.xanalog.cp) v(xdut.xanalog.cn)
+ v(xdut.dac_0) v(xdut.dac_1) v(xdut.dac_2) v(xdut.dac_3) v(xdut.dac_4) v(xdut.dac_5)
* With a 20 ns step limit one slow_cold power-up stopped with a timestep too small at 0.52 us.
tran 5n 34u 0 10n

* logic levels
let half = 0.5*vecmax(v(vddd))
let points = length(time)
let ready_high = v(ready) gt half
let cal_high = v(xdut.cal) gt half
let ready_step = ready_high[1,points-1] - ready_high[0,points-2]
let cal_step = cal_high[1,points-1] - cal_high[0,points-2]
let ready_rises = mean(ready_step gt 0.5)*(points-1)
let ready_falls = mean(ready_step lt -0.5)*(points-1)
let cal_rises = mean(cal_step gt 0.5)*(points-1)
print cal_rises ready_rises ready_falls
if ready_high[points-1] = 0
  echo "error: READY is not high at the end of the run"
  quit 1
end
* the counts come from means, so they are compared with half-integers
if ready_rises gt 1.5
  echo "error: READY rose more than once"
  quit 1
end
if ready_falls gt 0.5
  echo "error: READY fell again"
  quit 1
end
if cal_rises gt 1.5
  echo "error: the search ran more than once"
  quit 1
end
if cal_rises lt 0.5
  echo "error: the search never ran"
  quit 1
end

* window after READY
meas tran t_ready when v(ready)=$&half rise=1
let window_start = t_ready + 1u
let window_stop = t_ready + 3u
if window_stop gt time[points-1]
  echo "error: READY rose too late for the window"
  quit 1
end

* the offset before the search is read over the microsecond before cal rises
meas tran t_cal when v(xdut.cal)=$&half rise=1
let pre_start = t_cal - 1u
let vdiff = v(xdut.xanalog.cp) - v(xdut.xanalog.cn)
meas tran vdiff_pre avg vdiff from=$&pre_start to=$&t_cal
meas tran vdiff_post avg vdiff from=$&window_start to=$&window_stop
meas tran vref_v avg v(vref) from=$&window_start to=$&window_stop
let vos_pre_mv = vdiff_pre*1e3
let vos_signed_mv = vdiff_post*1e3
let vos_mv = abs(vdiff_post)*1e3
let ready_us = t_ready*1e6

* final code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran dac_level find v(xdut.dac_$bit) at=$&window_start
  if dac_level gt half
    let code = code + weight
  end
  let weight = 2*weight
end
print vos_pre_mv vos_signed_mv vos_mv ready_us code vref_v
.endc
