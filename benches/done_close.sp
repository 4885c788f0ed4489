esker-wake done_close: the reference sample's close after DONE (bias_mirror's SWG), no row
* The fixture's first wake-up (EN 5 ns before a CLK rising edge, sar_cal under d_cosim), run to 0.5 us
* after DONE. As CMP_EN falls at DONE the comparator's disable kicks IREF's node; bias_mirror's sample
* switch (gate SWG) closes about 60 ns later, once the kick has died out, so the held reference REFH and
* the core current do not follow it (design notes, Calibration, attempt 3). Printed:
*   iref_kick_mv     largest V(IREF) over 0 to 100 ns after DONE, less its value 0.5 us after DONE (mV)
*   swg_close_ns     DONE rising to SWG falling through VDD/2 (ns)
*   iref_at_close_mv V(IREF) when SWG crosses VDD/2, less its value 0.5 us after DONE (mV)
*   refh_step_mv     largest |V(REFH) - V(REFH) 1 ns before DONE| from DONE to 0.5 us after it (mV)
*   icore_dip_pct    largest |I_core - I_core 0.5 us after DONE| / I_core 0.5 us after DONE, from DONE on (%)
.include fixture_tran.sp
.save v(xdut.xbias.refh) v(xdut.xbias.swg)
.control
set num_threads=1
let tend = ten1 + 1.5u
tran 0.5n $&tend
let icore = -i(vddl)
let vth = v(vdd)[0] / 2
meas tran td when v(done)=$&vth rise=1 from=$&ten1 to=$&tend
let tk = td + 100n
let tb = td - 1n
let tf = td + 0.5u
meas tran ir_max max v(iref) from=$&td to=$&tk
meas tran ir_fin find v(iref) at=$&tf
meas tran ts when v(xdut.xbias.swg)=$&vth fall=1 from=$&td to=$&tf
meas tran ir_cl find v(iref) at=$&ts
meas tran rh0 find v(xdut.xbias.refh) at=$&tb
meas tran ic_fin find icore at=$&tf
let drh = abs(v(xdut.xbias.refh) - rh0)
let dic = abs(icore - ic_fin) / ic_fin
meas tran drh_max max drh from=$&td to=$&tf
meas tran dic_max max dic from=$&td to=$&tf
let iref_kick_mv = (ir_max - ir_fin) * 1000
let swg_close_ns = (ts - td) * 1e9
let iref_at_close_mv = (ir_cl - ir_fin) * 1000
let refh_step_mv = drh_max * 1000
let icore_dip_pct = dic_max * 100
print iref_kick_mv swg_close_ns iref_at_close_mv refh_step_mv icore_dip_pct
.endc
.end
