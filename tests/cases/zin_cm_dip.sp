* Re Zin,cm known answer below 0.5 GHz: Zin,cm of the one-port in dip_oneport.sp, as benches/cm.sp writes it
.param r1=-40 r2=100 c1=100e-12 r3=100 l1=53e-9
.include dip_oneport.sp

* --- benches/cm.sp's sources: vsrc through an ideal balun (off here), vcm under the balun, 50 ohm a pin
vsrc in 0 dc 0 ac 1
ebalp srcp cmn in 0 0.5
ebaln srcn cmn in 0 -0.5
vcm cmn 0 dc 0 ac 0
rsp srcp rfinp 50
rsn srcn rfinn 50

.control
set num_threads=1
* --- benches/cm.sp's common-mode run, 100 points a decade from 10 MHz to 10 GHz, and its
*     Zin,cm = Vcm / (Ip + In), pin currents through rsp and rsn
alter vsrc acmag = 0
alter vcm acmag = 1
ac dec 100 10e6 10e9
let zin_cm = ((v(rfinp) + v(rfinn)) / 2) / ((v(cmn) - v(rfinp)) / 50 + (v(cmn) - v(rfinn)) / 50)
set wr_vecnames
set wr_singlescale
wrdata zin_cm.dat zin_cm
.endc
.end
