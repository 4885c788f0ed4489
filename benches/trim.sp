esker-wake trim: core bias after calibration against its target, 32 x IREF = 2.4 mA, per mismatch sample
* The wake transient (sar_cal under d_cosim, EN 5 ns before and 5 ns after a CLK rising edge, DR-3); the
* sign-off tool draws the mismatch sample (the row's samples). Printed, the worse of the two wake-ups:
*   ibias_err_pct        |I_core after calibration - 2.4 mA| / 2.4 mA, in %
*   ibias_untrimmed_pct  |I_core at the end of the hold (reset code 100000) - 2.4 mA| / 2.4 mA, in %
*   code                 the calibrated code (the project's row: within 6..57, DR-2, DR-23)
.include fixture_tran.sp
.control
set num_threads=1
* The trim figures are currents averaged over 0.2 us and the code, so this bench runs its transient with a
* 2 ns step and reltol 1e-3 (the other transients: 0.5 ns and 1e-4). At tt, mismatch sample 1 both give
* ibias_err_pct 1.816125, ibias_untrimmed_pct 6.8256 and 6.8254, code 28; the run took 75 s instead of
* 199 s (ngspice alone on one core).
option reltol=1e-3
set tran_step = 2n
.include wake_tran.inc
let itarget = 32 * 75u
let e1 = abs(ifin1 - itarget) / itarget * 100
let e2 = abs(ifin2 - itarget) / itarget * 100
let u1 = abs(iun1 - itarget) / itarget * 100
let u2 = abs(iun2 - itarget) / itarget * 100
if e1 gt e2
  let ibias_err_pct = e1
  let code = code1
else
  let ibias_err_pct = e2
  let code = code2
end
if u1 gt u2
  let ibias_untrimmed_pct = u1
else
  let ibias_untrimmed_pct = u2
end
print ibias_err_pct ibias_untrimmed_pct code
.endc
.end
