esker-wake cmpoff: input offset of cal_comparator alone, one mismatch sample a run
* The comparator with its own Rrep and Rref: IREF sinks 75 uA, REP sinks a current that falls slowly
* from 4 x 75 uA x 1.08 to 4 x 75 uA x 0.92, so V(REP) - V(IREF) rises from about -20 mV to +20 mV
* over 80 clock cycles (0.5 mV a cycle). CLK is 10 MHz, CMP_EN and EN high: one decision a cycle. At the
* first decision CMP is 1 (replica above target); offset_mv is V(REP) - V(IREF) 10 ns before the
* evaluation that turns CMP to 0, in mV, as an absolute value (architecture budget: sigma <= 1.25 mV).
* A comparator that never turns has no crossing: the meas fails and the figure is missing.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}
irep rep 0 pwl(0 324u 8.1u 276u)
iiref iref 0 75u
xcmp rep iref clk cmp_en en cmp vdd 0 cal_comparator
.save v(vdd) v(rep) v(iref) v(cmp)
.control
set num_threads=1
tran 0.1n 8.1u
let vth = v(vdd)[0] / 2
meas tran tsw when v(cmp)=$&vth fall=last
let tq = tsw - 10n
let drep = v(rep) - v(iref)
meas tran dv find drep at=$&tq
let offset_mv = abs(dv) * 1000
print offset_mv
.endc
.end
