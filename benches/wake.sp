esker-wake wake: enable to core current within 3 % of its final value, calibration included
* sar_cal under d_cosim (Verilator); two wake-ups, EN 5 ns before and 5 ns after a CLK rising edge
* (DR-3): the worse settling time is printed, with DONE (both wake-ups must end with DONE = 1, DR-8)
* and the code of the slower one. Last, t_done_us: EN rising to DONE rising, the worse wake-up.
.include fixture_tran.sp
.control
set num_threads=1
set tran_step = 0.5n
.include wake_tran.inc
* time from EN rising to DONE rising at each wake-up, for t_done_us (printed last); measured before the
* vector `done` below hides the node, and only where DONE rose in both wake-ups (else wake_done fails)
if done1 * done2 gt 0
  meas tran tdone1 when v(done)=$&vth rise=1 from=$&ten1 to=$&w1b
  meas tran tdone2 when v(done)=$&vth rise=1 from=$&ten2 to=$&w2b
end
if tset1 gt tset2
  let t_settle_us = tset1
  let code = code1
else
  let t_settle_us = tset2
  let code = code2
end
* the core current against time, for the plot of make wake (before a vector named done hides v(done))
set wr_vecnames
set wr_singlescale
wrdata wake.dat icore v(en) v(done) v(half)
let done = done1 * done2
* each wake-up's own figures, for the plot of make wake (which marks the band and t_settle from these)
let wake1_ten_us = ten1 * 1e6
let wake2_ten_us = ten2 * 1e6
let wake1_tset_us = tset1
let wake2_tset_us = tset2
let wake1_ifin_ma = ifin1 * 1e3
let wake2_ifin_ma = ifin2 * 1e3
print wake1_ten_us wake1_tset_us wake1_ifin_ma wake2_ten_us wake2_tset_us wake2_ifin_ma
print t_settle_us code done
* the worse time from EN to DONE of the two wake-ups, for the datasheet beside t_settle_us
if done gt 0
  let td_us1 = (tdone1 - ten1) * 1e6
  let td_us2 = (tdone2 - ten2) * 1e6
  if td_us1 gt td_us2
    let t_done_us = td_us1
  else
    let t_done_us = td_us2
  end
  print t_done_us
else
  echo "wake: DONE did not rise in both wake-ups: no t_done_us"
end
.endc
.end
