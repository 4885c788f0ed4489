esker-wake kick_confirm: attempt 1's base copy from IREF, its OTA fed from V(IREF) or from an unkicked copy (DR-31)
* Not a sign-off row: the one run that confirms the cause of attempt 1's failure (the design notes,
* Calibration, "The base current from IREF, attempt 1"). Run at tt with nominal devices:
*   signoff sim signoff/esker_wake.toml kick_confirm --corner tt --samples 0 --at way=0,1
* The LNA as the release's top, but with attempt 1's bias_mirror (bias_mirror_a1 below, rebuilt from the
* notes: an OTA holds X at its reference across Rb, three of Rref's rppd units, so the base is (2/3) IREF)
* and the release's idac6. The OTA's reference REFIN is tied either to the IREF pin, which the StrongARM
* kicks at every clock edge (attempt 1 as built), or to IREFC, an unkicked copy of V(IREF): a second
* Rref (two of its rppd units) from VDD with the same 2 pF MIM to VDD, carrying an ideal copy of the
* SoC's 75 uA, gated with EN; no comparator hangs on it.
* Printed: code_op (SAR search on op, no clock, as the small-signal benches), code_tran and code_tran2 (the
* two wake-ups of the transient), and V(REP) - V(IREF) 1 ns before each CLK fall of the first wake-up's
* search (the six decisions), in mV; way 0 is REFIN on the IREF pin, way 1 on the copy.
.include ../spice/coil.sp
.include ../spice/xfmr.sp
.include ../spice/sar_cal.sp

* attempt 1's bias_mirror, as the notes describe it (not the product)
.subckt bias_mirror_a1 IDAC VTAIL VBG VPB REFIN EN VDD VSS
* Rb: three of Rref's rppd units (2u/12.8u) from VDD to X; X held at V(REFIN), so the base is (2/3) IREF
XRB1 VDD XB1 VSS rppd w=2u l=12.8u m=1 b=0
XRB2 XB1 XB2 VSS rppd w=2u l=12.8u m=1 b=0
XRB3 XB2 X VSS rppd w=2u l=12.8u m=1 b=0
* OTA: NMOS pair 2u/8u, PMOS loads 32u/1u, tail 1u/10u at Vgs = EN; X on the output side
XMA DA REFIN TO VSS sg13_lv_nmos w=2u l=8u ng=1 m=1
XMB OA X TO VSS sg13_lv_nmos w=2u l=8u ng=1 m=1
XMT TO EN VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
XMLA DA DA VDD VDD sg13_lv_pmos w=32u l=1u ng=4 m=1
XMLB OA DA VDD VDD sg13_lv_pmos w=32u l=1u ng=4 m=1
* dominant pole: 0.6 pF MIM at the OTA's output; pull-up of OA when EN is low
XCC VDD OA cap_cmim w=20u l=20u m=1
XMOU OA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* PMOS common-source second stage into an NMOS diode; its copies sink Rb's current from X (the pass
* device) and the VPB diode's current, each over a source switch (EN) against power-down leakage
XMCS ND OA VDD VDD sg13_lv_pmos w=40u l=1u ng=4 m=1
XMND ND ND VSS VSS sg13_lv_nmos w=20u l=4u ng=2 m=1
XMNP X ND SP VSS sg13_lv_nmos w=20u l=4u ng=2 m=1
XMSP SP EN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMNV VPB ND SV VSS sg13_lv_nmos w=20u l=4u ng=2 m=1
XMSV SV EN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* from here as the release's bias_mirror: VPB diode, base copy into IDAC, tail diode, VBG branch
XMP0 VPB VPB VDD VDD sg13_lv_pmos w=75u l=4u ng=125 m=1
XMPU VPB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPB IDAC VPB VDD VDD sg13_lv_pmos w=75u l=4u ng=125 m=1
XRT IDAC VTAIL VSS rppd w=1u l=8u m=1 b=0
XMD IDAC VTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMX VXD VTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMXS VPX EN VXD VSS sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMPX VPX VPX VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XMPXU VPX EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPG VBG VPX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XMG VBG VBG SG VSS sg13_lv_nmos w=12.5u l=0.13u ng=2 m=1
XRG SG VSS VSS rppd w=1u l=31u m=1 b=0
.ends bias_mirror_a1

* the release's top with bias_mirror_a1; REFIN is a pin of this copy
.subckt esker_wake_a1 RFINP RFINN OUTP OUTN EN CLK IREF CMP CMP_EN HALF B5 B4 B3 B2 B1 B0 REP VDDLNA VDD VSS REFIN
xrfin RFINP RFINN GP0 GN0 VBG VSS rf_input
xlgp GP0 GP coil l=8.5n q=30
xlgn GN0 GN coil l=8.5n q=30
xcore GP GN SP SN TAIL DP DN VBG VTAIL REP EN VDD VSS lna_core
xdeg SP TAIL SN xfmr l=0.7n k=0.5 q=10
xload DP VDDLNA DN xfmr l=1.0n k=0.7 q=10
xpas DP DN TAIL VSS core_passives
xbufp DP OUTP EN VDD VSS sf_buffer
xbufn DN OUTN EN VDD VSS sf_buffer
xbias IDAC VTAIL VBG VPB REFIN EN VDD VSS bias_mirror_a1
xdac B5 B4 B3 B2 B1 B0 HALF VPB IDAC EN VDD VSS idac6
xcmp REP IREF CLK CMP_EN EN CMP VDD VSS cal_comparator
.ends esker_wake_a1

* the wake transient's fixture (fixture_tran.sp), with the logic's outputs and EN reaching the LNA
* through muxes: sel = 0 (the transient) passes sar_cal's outputs; sel = vdd (the search on op) passes
* the sources vb5..vb0, vhalf that sar_op.inc alters, EN high and 75 uA into IREF, CMP_EN low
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
* the unkicked copy of V(IREF): a second Rref with the comparator's 2 pF MIM, an ideal copy of IREF
xrc1 vdd rcm 0 rppd w=2u l=12.8u m=1 b=0
xrc2 rcm irefc 0 rppd w=2u l=12.8u m=1 b=0
xcc vdd irefc cap_cmim w=36.5u l=36.5u m=1
icopy irefc 0 pwl(0 0 {ten1} 0 {ten1+tedge} 75u {toff1} 75u {toff1+tedge} 0 {ten2} 0 {ten2+tedge} 75u)
bicop irefc 0 i = v(sel) > {vdd/2} ? 75u : 0
* the OTA's reference: way = 0 from the IREF pin (kicked, attempt 1 as built), way = 1 from the copy
.param way=1
.csparam way={way}
rk refin iref {way > 0.5 ? 1e12 : 1e-3}
rc refin irefc {way > 0.5 ? 1e-3 : 1e12}
rsp rfinp 0 50
rsn rfinn 0 50
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xsar clk en cmp b5 b4 b3 b2 b1 b0 half done cmp_en 0 sar_cal_dig
xdut rfinp rfinn outp outn me clk iref cmp mc mh m5 m4 m3 m2 m1 m0 rep vddlna vdd 0 refin esker_wake_a1
.save v(vdd) v(en) v(clk) v(half) v(done) v(cmp) v(cmp_en) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(rep) v(iref) v(irefc) i(vddl) i(vdd)
.control
set num_threads=1
* the SAR search on op first (sel high; no clock, so no kick), with REFIN on the IREF pin
alter vsel dc = 1
.include sar_op.inc
let code_op = $code
print code_op
set codeop = $code
* the trim bench's transient settings (2 ns step, reltol 1e-3)
option reltol=1e-3
set tran_step = 2n
* one transient a run: a second transient in this deck (after reset and alter) ran from a wrong state
* (the untrimmed current 1.44 mA against 2.22 mA, and the SAR's decisions against the sign of
* V(REP) - V(IREF)), so the way is a parameter of the run (--at way=0,1)
reset
alter vsel dc = 0
.include wake_tran.inc
let kick_way = way
let code_op = $codeop
let code_tran = code1
let code_tran2 = code2
echo "kick_confirm way $&kick_way: codes of the wake-ups $&code1 $&code2, search on op $codeop, DONE $&done1 $&done2"
* V(REP) - V(IREF) 1 ns before each CLK fall of the first wake-up's search: CMP_EN rises at a CLK rise,
* the decisions fall 50, 150, ... 550 ns later
meas tran tce when v(cmp_en)=$&vth rise=1 from=$&ten1
let k = 0
while k lt 6
  let tk = tce + 49n + k * 100n
  meas tran dvk find v(rep) at=$&tk
  meas tran dik find v(iref) at=$&tk
  let dmv = (dvk - dik) * 1000
  let kb = 5 - k
  echo "kick_confirm way $&kick_way: bit $&kb, V(REP) - V(IREF) 1 ns before CLK falls = $&dmv mV"
  let k = k + 1
end
print kick_way code_op code_tran code_tran2
.endc
.end
