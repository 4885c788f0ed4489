esker-wake s11: differential input reflection to 100 ohm, 2.40-2.48 GHz, and Re Zin,dm from 10 MHz to 10 GHz
* The bias code comes from a SAR search on op (sar_op.inc); then .ac with HALF off.
* 1 A AC into RFINP and out of RFINN, so V(RFINP,RFINN) is Zin,dm in ohms; rfpost.py (the post) turns it
* into S11 to 100 ohm over the band and the least Re Zin,dm over both sweeps (DR-11, DR-13).
.include fixture_ss.sp
iin rfinn rfinp dc 0 ac 1
* DC paths for the pins, which sit behind the DC blocks: 1 Gohm, far above Zin
rdcp rfinp 0 1g
rdcn rfinn 0 1g
.control
set num_threads=1
.include sar_op.inc
set wr_vecnames
set wr_singlescale
* band: 5 MHz steps, 17 points in 2.40-2.48 GHz, both edges on the grid
ac lin 17 2.40e9 2.48e9
let zin_dm = v(rfinp,rfinn)
wrdata zin_dm_band.dat zin_dm
* wide: 100 points a decade, 10 MHz to 10 GHz
ac dec 100 10e6 10e9
let zin_dm = v(rfinp,rfinn)
wrdata zin_dm.dat zin_dm
.endc
.end
