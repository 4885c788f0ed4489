esker-wake ac: differential voltage gain, input pins to buffer input, 2.44 GHz, calibrated bias
* The bias code comes from a SAR search on op (sar_op.inc); then .ac with HALF off.
* An ideal balun drives the pins from one source through 50 ohm a side (100 ohm differential).
* Last, a wide sweep written to ac_wide.dat (frequency, gain in dB) for the datasheet.
.include fixture_ss.sp
vsrc in 0 dc 0 ac 1
ebalp srcp 0 in 0 0.5
ebaln srcn 0 in 0 -0.5
rsp srcp rfinp 50
rsn srcn rfinn 50
.control
set num_threads=1
.include sar_op.inc
ac lin 81 2.40e9 2.48e9
let gdb = db((v(xdut.dp) - v(xdut.dn)) / (v(rfinp) - v(rfinn)))
meas ac gain_db find gdb at=2.44e9
meas ac gain_min_band_db min gdb
* wide: 1 to 4 GHz in 20 MHz steps (151 points, 2.44 GHz on the grid) for the datasheet's gain curve;
* written after the measures, so it moves no printed figure
ac lin 151 1e9 4e9
let gdb = db((v(xdut.dp) - v(xdut.dn)) / (v(rfinp) - v(rfinn)))
set wr_vecnames
set wr_singlescale
wrdata ac_wide.dat gdb
.endc
.end
