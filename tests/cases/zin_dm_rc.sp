* S11 known answer: Zin,dm of the RC one-port in rc_oneport.sp, written as benches/s11.sp writes it
.param r1=30 r2=100 c1=1e-12
.include rc_oneport.sp

* --- benches/s11.sp's drive: 1 A AC into RFINP and out of RFINN, so V(RFINP,RFINN) is Zin,dm in ohms
iin rfinn rfinp dc 0 ac 1
* DC paths for the pins, which sit behind the DC blocks: 1 Gohm, far above Zin
rdcp rfinp 0 1g
rdcn rfinn 0 1g

.control
set num_threads=1
* --- benches/s11.sp's lines: 5 MHz steps, 17 points in 2.40-2.48 GHz, both edges on the grid
ac lin 1901 0.5e9 10e9
let zin_dm = v(rfinp,rfinn)
set wr_vecnames
set wr_singlescale
wrdata zin_dm.dat zin_dm
.endc
.end
