esker-wake code_match: the wake transient's code against the SAR search on op's, nominal devices (DR-31)
* The small-signal benches take their code from a SAR search on op (sar_op.inc: no clock, so no kick);
* the LNA in use takes it from sar_cal in the wake transient, where the StrongARM kicks IREF's node at
* every clock edge. With the base's reference sampled while CMP_EN is low (bias_mirror), the two agree.
* One deck, one LNA: the wake transient's fixture (fixture_tran.sp) with the logic's outputs and EN
* reaching the LNA through muxes: sel = 0 (the transient) passes sar_cal's outputs; sel high (the search
* on op) passes the sources vb5..vb0, vhalf that sar_op.inc alters, EN high, 75 uA into IREF and CMP_EN
* low. The search on op runs first; one transient follows (a second transient in one deck ran from a
* wrong state, design notes, Calibration). Printed:
*   code_op          the search on op's code
*   code_tran        the code at the end of each wake-up of the transient (two EN phases, DR-3), the one
*                    farther from code_op
*   code_match_lsb   |code_tran - code_op|, the larger of the two wake-ups (row code_match)
*   base_shift_pct   |mean of the base current (bias_mirror's MNP, the current of Rb) over the search
*                    (CMP_EN high) / the base current 1 us after DONE - 1| x 100, the larger of the two
*                    wake-ups: what the sampled reference lets the base move between the search and use
.include ../spice/esker_wake.sp
.include ../spice/coil.sp
.include ../spice/xfmr.sp
.include ../spice/sar_cal.sp
* the wake transient's fixture, with the muxes
.param ten1=0.245u toff1=2.5u ten2=3.255u tstop=5.5u tedge=100p
.csparam ten1={ten1} toff1={toff1} ten2={ten2} tstop={tstop}
vdd vdd 0 {vdd}
vddl vddlna 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
ven en 0 pwl(0 0 {ten1} 0 {ten1+tedge} {vdd} {toff1} {vdd} {toff1+tedge} 0 {ten2} 0 {ten2+tedge} {vdd})
iref iref 0 pwl(0 0 {ten1} 0 {ten1+tedge} 75u {toff1} 75u {toff1+tedge} 0 {ten2} 0 {ten2+tedge} 75u)
vsel sel 0 0
vb5 o5 0 0
vb4 o4 0 0
vb3 o3 0 0
vb2 o2 0 0
vb1 o1 0 0
vb0 o0 0 0
vhalf oh 0 0
biop iref 0 i = v(sel) > {vdd/2} ? 75u : 0
bm5 m5 0 v = v(sel) > {vdd/2} ? v(o5) : v(b5)
bm4 m4 0 v = v(sel) > {vdd/2} ? v(o4) : v(b4)
bm3 m3 0 v = v(sel) > {vdd/2} ? v(o3) : v(b3)
bm2 m2 0 v = v(sel) > {vdd/2} ? v(o2) : v(b2)
bm1 m1 0 v = v(sel) > {vdd/2} ? v(o1) : v(b1)
bm0 m0 0 v = v(sel) > {vdd/2} ? v(o0) : v(b0)
bmh mh 0 v = v(sel) > {vdd/2} ? v(oh) : v(half)
bmc mc 0 v = v(sel) > {vdd/2} ? 0 : v(cmp_en)
bme me 0 v = v(sel) > {vdd/2} ? {vdd} : v(en)
rsp rfinp 0 50
rsn rfinn 0 50
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xsar clk en cmp b5 b4 b3 b2 b1 b0 half done cmp_en 0 sar_cal_dig
xdut rfinp rfinn outp outn me clk iref cmp mc mh m5 m4 m3 m2 m1 m0 rep vddlna vdd 0 esker_wake
.save @n.xdut.xbias.xmnp.nsg13_lv_nmos[ids]
.save v(vdd) v(en) v(clk) v(half) v(done) v(cmp) v(cmp_en) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(rep) v(iref) i(vddl) i(vdd)
.control
set num_threads=1
alter vsel dc = 1
.include sar_op.inc
let code_op = $code
set codeop = $code
* the trim bench's transient settings (2 ns step, reltol 1e-3)
option reltol=1e-3
set tran_step = 2n
reset
alter vsel dc = 0
.include wake_tran.inc
let code_op = $codeop
let d1 = abs(code1 - code_op)
let d2 = abs(code2 - code_op)
if d1 gt d2
  let code_tran = code1
  let code_match_lsb = d1
else
  let code_tran = code2
  let code_match_lsb = d2
end
* the base during the search against the base 1 us after DONE, each wake-up
let ib = @n.xdut.xbias.xmnp.nsg13_lv_nmos[ids]
let base_shift_pct = 0
if done1 * done2 gt 0
  meas tran tcr1 when v(cmp_en)=$&vth rise=1 from=$&ten1
  meas tran tcf1 when v(cmp_en)=$&vth fall=1 from=$&ten1
  meas tran tcr2 when v(cmp_en)=$&vth rise=1 from=$&ten2
  meas tran tcf2 when v(cmp_en)=$&vth fall=1 from=$&ten2
  let ta1 = tcf1 + 1u
  let ta2 = tcf2 + 1u
  meas tran ibs1 avg ib from=$&tcr1 to=$&tcf1
  meas tran ibs2 avg ib from=$&tcr2 to=$&tcf2
  meas tran iba1 find ib at=$&ta1
  meas tran iba2 find ib at=$&ta2
  let sh1 = abs(ibs1 / iba1 - 1) * 100
  let sh2 = abs(ibs2 / iba2 - 1) * 100
  let base_search_ua = ibs1 * 1e6
  let base_after_ua = iba1 * 1e6
  let base_shift_pct = sh1
  if sh2 gt sh1
    let base_search_ua = ibs2 * 1e6
    let base_after_ua = iba2 * 1e6
    let base_shift_pct = sh2
  end
  print base_search_ua base_after_ua base_shift_pct
end
echo "code_match: wake-ups $&code1 $&code2, search on op $codeop, DONE $&done1 $&done2"
if done1 * done2 gt 0
  print code_op code_tran code_match_lsb
else
  echo "code_match: a wake-up ended without DONE: no code_match_lsb"
end
.endc
.end
