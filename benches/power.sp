esker-wake power: active power from every supply after calibration
* The fixture's first wake-up only (EN 5 ns before a CLK rising edge, sar_cal under d_cosim), run to 0.4 us
* after DONE: the current of every supply (VDD and VDDLNA) is averaged over 0.3 us from 0.1 us after DONE
* rises. The power after DONE is static (the code held, CLK no longer steps the comparator), so one
* wake-up and 0.3 us give the figure of the two-wake-up run it replaces (the design notes, Benches, give
* both at five corners). The figure is a current averaged over 0.3 us, so the transient runs with a 2 ns
* step and reltol 1e-3, as the trim bench's: at tt 5.22521 mW against 5.22521 with 0.5 ns and 1e-4, in
* 37 s against 81 s (ngspice alone on one core). The reference current is drawn from VDD through Rref, so
* it is in VDD's current. The logic runs under d_cosim and draws nothing from these supplies: its power is
* not in this figure.
.include fixture_tran.sp
.control
set num_threads=1
option reltol=1e-3
* DONE rises on the 10th CLK rising edge after EN, 0.995 us after it: the run ends 0.455 us later
let tend = ten1 + 1.45u
tran 2n $&tend
let isup = -i(vdd) - i(vddl)
let vth = v(vdd)[0] / 2
meas tran td1 when v(done)=$&vth rise=1 from=$&ten1 to=$&tend
let pa = td1 + 0.1u
let pb = td1 + 0.4u
meas tran is1 avg isup from=$&pa to=$&pb
let p_active_mw = is1 * v(vdd)[0] * 1000
print p_active_mw
.endc
.end
