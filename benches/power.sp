esker-wake power: active power from every supply after calibration
* The wake transient (sar_cal under d_cosim); the current of every supply (VDD and VDDLNA) is averaged
* from 0.1 us after DONE rises to the end of the window (2.2 us after EN), at each wake-up, and the larger
* power is printed. The reference current is drawn from VDD through Rref, so it is in VDD's current.
* The logic runs under d_cosim and draws nothing from these supplies: its power is not in this figure.
.include fixture_tran.sp
.control
set num_threads=1
set tran_step = 0.5n
.include wake_tran.inc
let isup = -i(vdd) - i(vddl)
meas tran td1 when v(done)=$&vth rise=1 from=$&ten1 to=$&w1b
meas tran td2 when v(done)=$&vth rise=1 from=$&ten2 to=$&w2b
let pa1 = td1 + 0.1u
let pa2 = td2 + 0.1u
meas tran is1 avg isup from=$&pa1 to=$&w1b
meas tran is2 avg isup from=$&pa2 to=$&w2b
let p1 = is1 * v(vdd)[0] * 1000
let p2 = is2 * v(vdd)[0] * 1000
if p1 gt p2
  let p_active_mw = p1
else
  let p_active_mw = p2
end
print p_active_mw
.endc
.end
