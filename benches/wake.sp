esker-wake wake: enable to core current within 3 % of its final value, calibration included
* sar_cal under d_cosim (Verilator); two wake-ups, EN 5 ns before and 5 ns after a CLK rising edge
* (DR-3): the worse settling time is printed, with DONE (both wake-ups must end with DONE = 1, DR-8)
* and the code of the slower one.
.include fixture_tran.sp
.control
set num_threads=1
.include wake_tran.inc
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
.endc
.end
