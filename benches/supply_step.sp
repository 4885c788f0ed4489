esker-wake supply_step: the trimmed core current against a 60 mV supply step after DONE (DR-18)
* The wake transient (sar_cal under d_cosim, two wake-ups, fixture_step.sp), then, after the second
* wake-up's DONE, VDD and VDDLNA ramp together by 60 mV in 1 us (5.5 to 6.5 us) towards the other end of
* 1.14-1.26 V: up from a corner's vdd below 1.2 V, down from one above, both ways (two transients) at 1.2 V.
* The core current is the VDDLNA pin's. For each way:
*   i_step_up_pct / i_step_down_pct   |mean over 8.5-9.0 us (0.5 us from 2 us after the ramp ends)
*                                      / mean over 5.0-5.5 us (the 0.5 us before the ramp) - 1| x 100
* and i_step_pct, the larger of the ways run. The code is the one held after the second wake-up; a way
* whose second wake-up ends without DONE prints no figure (the row then fails as not run).
.include fixture_step.sp
.control
set num_threads=1
* currents averaged over 0.5 us and a held code: the trim bench's 2 ns step and reltol 1e-3
option reltol=1e-3
set tran_step = 2n
* the ways (dv in V) from the corner's supply
if vddp gt 1.2001
  set steps = ( -0.06 )
else
  if vddp lt 1.1999
    set steps = ( 0.06 )
  else
    set steps = ( 0.06 -0.06 )
  end
end
* results kept in shell variables, since each transient makes a new plot
set worst = 0
set missing = 0
foreach step $steps
  alterparam dv = $step
  reset
.include wake_tran.inc
  let ta = tramp - 0.5u
  let tb = tramp + 3.0u
  let tc = tramp + 3.5u
  meas tran ibefore avg icore from=$&ta to=$&tramp
  meas tran iafter avg icore from=$&tb to=$&tc
  meas tran vafter find v(vdd) at=$&tc
  if done2 gt 0
    let pct = abs(iafter / ibefore - 1) * 100
    let ibefore_ma = ibefore * 1e3
    let iafter_ma = iafter * 1e3
    if $step gt 0
      echo "supply_step up: vdd $&vddp -> $&vafter V, code $&code2, core current $&ibefore_ma -> $&iafter_ma mA"
      let i_step_up_pct = pct
      print i_step_up_pct
    else
      echo "supply_step down: vdd $&vddp -> $&vafter V, code $&code2, core current $&ibefore_ma -> $&iafter_ma mA"
      let i_step_down_pct = pct
      print i_step_down_pct
    end
    if pct gt $worst
      set worst = "$&pct"
    end
  else
    echo "supply_step: dv = $step V, the second wake-up ended without DONE: no figure"
    set missing = 1
  end
end
if $missing eq 0
  let i_step_pct = $worst
  print i_step_pct
else
  echo "supply_step: no i_step_pct (a way without DONE)"
end
.endc
.end
