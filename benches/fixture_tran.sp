* Fixture of the transient benches (wake, trim, power): the LNA with sar_cal under d_cosim, two wake-ups.
* CLK is the bench's 10 MHz (rising edges at 50 ns + k x 100 ns). EN rises twice: 5 ns before a CLK
* rising edge (0.245 us) and 5 ns after one (3.255 us), falling in between for 1 us of power-down (DR-3);
* IREF flows exactly while EN is high (DR-6). The pins are terminated in the source's 50 ohm a side,
* with no signal; each output carries the mixer model. The core current is the VDDLNA pin's.
.include ../spice/esker_wake.sp
.include ../spice/coil.sp
.include ../spice/xfmr.sp
.include ../spice/sar_cal.sp
.param ten1=0.245u toff1=2.5u ten2=3.255u tstop=5.5u tedge=100p
* the same times as vectors for the .control part of the benches
.csparam ten1={ten1} toff1={toff1} ten2={ten2} tstop={tstop}
vdd vdd 0 {vdd}
vddl vddlna 0 {vdd}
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
