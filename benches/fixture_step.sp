* Fixture of the supply_step bench: the wake transient's fixture (fixture_tran.sp: the LNA with sar_cal
* under d_cosim, EN rising 5 ns before and 5 ns after a CLK rising edge, IREF with EN), run on to 9 us, with
* VDD and VDDLNA ramping together by dv (V) from 5.5 to 6.5 us, after the second wake-up's DONE (about
* 4.3 us). dv is 0 here; the bench sets it with alterparam. EN and CLK stay at the corner's {vdd}, as the
* SoC's logic outside this supply step would drive them.
.include ../spice/esker_wake.sp
.include ../spice/coil.sp
.include ../spice/xfmr.sp
.include ../spice/sar_cal.sp
.param ten1=0.245u toff1=2.5u ten2=3.255u tstop=9u tedge=100p
.param tramp=5.5u dv=0
* the same times as vectors for the .control part of the bench
.csparam ten1={ten1} toff1={toff1} ten2={ten2} tstop={tstop} tramp={tramp} vddp={vdd}
vdd vdd 0 pwl(0 {vdd} {tramp} {vdd} {tramp+1u} {vdd+dv})
vddl vddlna 0 pwl(0 {vdd} {tramp} {vdd} {tramp+1u} {vdd+dv})
vclk clk 0 pulse(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
ven en 0 pwl(0 0 {ten1} 0 {ten1+tedge} {vdd} {toff1} {vdd} {toff1+tedge} 0 {ten2} 0 {ten2+tedge} {vdd})
* the SoC's reference, 75 uA, gated with the same enable
iref iref 0 pwl(0 0 {ten1} 0 {ten1+tedge} 75u {toff1} 75u {toff1+tedge} 0 {ten2} 0 {ten2+tedge} 75u)
rsp rfinp 0 50
rsn rfinn 0 50
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xsar clk en cmp b5 b4 b3 b2 b1 b0 half done cmp_en 0 sar_cal_dig
xdut rfinp rfinn outp outn en clk iref cmp cmp_en half b5 b4 b3 b2 b1 b0 rep vddlna vdd 0 esker_wake
.save v(vdd) v(en) v(clk) v(half) v(done) v(cmp) v(cmp_en) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(rep) v(iref) i(vddl) i(vdd)
