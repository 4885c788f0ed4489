* The transient of the wake, trim and power benches and the figures of each wake-up k = 1, 2 (the
* including deck sets tran_step, the transient's step and so its largest step):
*   ifin_k    core current, mean over the last 0.2 us of the window of 2.2 us after EN rises
*   tset_k    last time the core current is 3 % or more away from ifin_k, less the EN time (us)
*   iun_k     core current at the end of the hold (2 ns before HALF first rises): the untrimmed bias
*   done_k, code_k   DONE and the code at the end of the window
tran $tran_step $&tstop
let icore = -i(vddl)
let vth = v(vdd)[0] / 2
let w1a = ten1 + 2.0u
let w1b = ten1 + 2.2u
let w2a = ten2 + 2.0u
let w2b = ten2 + 2.2u
meas tran ifin1 avg icore from=$&w1a to=$&w1b
meas tran ifin2 avg icore from=$&w2a to=$&w2b
let err1 = abs(icore - ifin1) / ifin1
let err2 = abs(icore - ifin2) / ifin2
meas tran tx1 when err1=0.03 cross=last from=$&ten1 to=$&w1b
meas tran tx2 when err2=0.03 cross=last from=$&ten2 to=$&w2b
let tset1 = (tx1 - ten1) * 1e6
let tset2 = (tx2 - ten2) * 1e6
meas tran th1 when v(half)=$&vth rise=1 from=$&ten1 to=$&w1b
meas tran th2 when v(half)=$&vth rise=1 from=$&ten2 to=$&w2b
let tu1 = th1 - 2n
let tu2 = th2 - 2n
meas tran iun1 find icore at=$&tu1
meas tran iun2 find icore at=$&tu2
meas tran dn1 find v(done) at=$&w1b
meas tran dn2 find v(done) at=$&w2b
let code1 = 0
let code2 = 0
let wt = 1
foreach bit b0 b1 b2 b3 b4 b5
  meas tran vb1 find v($bit) at=$&w1b
  meas tran vb2 find v($bit) at=$&w2b
  if vb1 gt vth
    let code1 = code1 + wt
  end
  if vb2 gt vth
    let code2 = code2 + wt
  end
  let wt = wt * 2
end
let done1 = dn1 gt vth
let done2 = dn2 gt vth
