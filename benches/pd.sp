esker-wake pd: supply current with enable low and the reference off (power-down)
* EN low and IREF off from t = 0; CLK runs at 10 MHz, so the comparator's clock gating (DR-7) is part
* of the figure. The current of every supply (VDD and VDDLNA) is averaged over the last 1 us of 2 us.
.include ../spice/esker_wake.sp
.include ../spice/coil.sp
.include ../spice/xfmr.sp
.include ../spice/sar_cal.sp
vdd vdd 0 {vdd}
vddl vddlna 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
ven en 0 0
iref iref 0 0
rsp rfinp 0 50
rsn rfinn 0 50
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xsar clk en cmp b5 b4 b3 b2 b1 b0 half done cmp_en 0 sar_cal_dig
xdut rfinp rfinn outp outn en clk iref cmp cmp_en half b5 b4 b3 b2 b1 b0 rep vddlna vdd 0 esker_wake
.save i(vdd) i(vddl) v(clk)
.control
set num_threads=1
tran 1n 2u
let isup = -i(vdd) - i(vddl)
meas tran ipd avg isup from=1u to=2u
let i_pd_ua = abs(ipd) * 1e6
print i_pd_ua
.endc
.end
