esker-wake s11: differential input reflection to 100 ohm, 2.40-2.48 GHz, and Re Zin,dm from 0.5 to 10 GHz
* The bias code comes from a SAR search on op (sar_op.inc); then .ac with HALF off.
* 1 A AC into RFINP and out of RFINN, so V(RFINP,RFINN) is Zin,dm in ohms; rfpost.py (the post) turns it
* into S11 to 100 ohm and the least Re Zin,dm (DR-11).
.include fixture_ss.sp
iin rfinn rfinp dc 0 ac 1
* DC paths for the pins, which sit behind the DC blocks: 1 Gohm, far above Zin
rdcp rfinp 0 1g
rdcn rfinn 0 1g
.control
set num_threads=1
.include sar_op.inc
* 5 MHz steps: 17 points in 2.40-2.48 GHz, both edges on the grid
ac lin 1901 0.5e9 10e9
let zin_dm = v(rfinp,rfinn)
set wr_vecnames
set wr_singlescale
wrdata zin_dm.dat zin_dm
.endc
.end
