esker-wake base_loop: the base current's servo (bias_mirror) starting at EN and answering a 1 % step of IREF (DR-31)
* bias_mirror with idac6 at the reset code (100000, HALF low), its reference as in the LNA: Rref (two of
* cal_comparator's rppd units, 2u x 12.8u) from VDD with the comparator's 2 pF MIM, carrying the SoC's
* 75 uA from EN; CMP_EN low, so the sample switch is closed. VTAIL carries the core's tail gates (~7 pF,
* as bias_mirror's RT comment) and VBG the two Cc of rf_input (2 x 1.5 pF), as capacitors.
* EN and IREF rise at 0.1 us; IREF steps by +1 % (75 to 75.75 uA, 1 ns edge) at 3 us.
* The base current is MNP's drain current (the current of Rb). Printed:
*   base_ua              the base current before the step (uA)
*   en_overshoot_pct     largest base current after EN over its value before the step, less 1, in %
*   en_settle_ns         EN rising to the base within 1 % of its value before the step, last crossing
*   step_pct             the base's change from the step (mean over 5.5-6 us against 2.5-3 us), in %
*   step_overshoot_pct   the base's excursion past its new value, in % of the change
*   step_settle_ns       the step to the base within 10 % of the change of its new value, last crossing
*   vpb_settle_ns        EN rising to VPB within 2 mV of its value before the step (the DAC's and the
*                        base copy's gates, slewed by the VPB diode's current), last crossing
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 100.1n {vdd})
iref iref 0 pwl(0 0 100n 0 100.1n 75u 3u 75u 3.001u 75.75u)
xrref1 vdd rrm 0 rppd w=2u l=12.8u m=1 b=0
xrref2 rrm iref 0 rppd w=2u l=12.8u m=1 b=0
xcki vdd iref cap_cmim w=36.5u l=36.5u m=1
vcmpen cmp_en 0 0
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
xbias idac vtail vbg vpb iref cmp_en en vdd 0 bias_mirror
xdac b5 b4 b3 b2 b1 b0 half vpb idac en vdd 0 idac6
cvt vtail 0 7p
cvb vbg 0 3p
.save v(en) v(iref) v(xbias.x) v(xbias.refh) v(vpb) v(vtail) @n.xbias.xmnp.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 0.2n 6u
let ib = @n.xbias.xmnp.nsg13_lv_nmos[ids]
meas tran ib0 avg ib from=2.5u to=3u
meas tran ib1 avg ib from=5.5u to=6u
meas tran vpb0 avg v(vpb) from=2.5u to=3u
meas tran ibmax_en max ib from=100n to=3u
meas tran ibmax_st max ib from=3u to=6u
let base_ua = ib0 * 1e6
let en_overshoot_pct = (ibmax_en / ib0 - 1) * 100
let e_en = abs(ib / ib0 - 1)
meas tran ten when e_en=0.01 cross=last from=100n to=3u
let en_settle_ns = (ten - 100n) * 1e9
let dstep = ib1 - ib0
let step_pct = dstep / ib0 * 100
let step_overshoot_pct = (ibmax_st - ib1) / dstep * 100
let e_st = abs((ib - ib1) / dstep)
meas tran tst when e_st=0.1 cross=last from=3u to=6u
let step_settle_ns = (tst - 3u) * 1e9
let e_vpb = abs(v(vpb) - vpb0)
meas tran tvpb when e_vpb=2m cross=last from=100n to=3u
let vpb_settle_ns = (tvpb - 100n) * 1e9
print base_ua en_overshoot_pct en_settle_ns step_pct step_overshoot_pct step_settle_ns vpb_settle_ns
.endc
.end
