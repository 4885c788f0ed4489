* S11 and stability known answer: Zin,dm of the RC one-port with r1 < 0 (Re Zin,dm < 0 above ~1.6 GHz)
.param r1=-40 r2=100 c1=1e-12
.include rc_oneport.sp

* --- benches/s11.sp's drive: 1 A AC into RFINP and out of RFINN, so V(RFINP,RFINN) is Zin,dm in ohms
iin rfinn rfinp dc 0 ac 1
* DC paths for the pins, which sit behind the DC blocks: 1 Gohm, far above Zin
rdcp rfinp 0 1g
rdcn rfinn 0 1g

.control
set num_threads=1
* --- benches/s11.sp's lines: the band's 5 MHz grid, then 100 points a decade from 10 MHz to 10 GHz
set wr_vecnames
set wr_singlescale
ac lin 17 2.40e9 2.48e9
let zin_dm = v(rfinp,rfinn)
wrdata zin_dm_band.dat zin_dm
ac dec 100 10e6 10e9
let zin_dm = v(rfinp,rfinn)
wrdata zin_dm.dat zin_dm
.endc
.end
