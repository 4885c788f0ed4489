esker-wake cm: common-mode rejection, Re Zin,cm from 0.5 to 10 GHz, and a common-mode kick (DR-5)
* The bias code comes from a SAR search on op (sar_op.inc); then two .ac runs with HALF off:
*   differential drive (vsrc through an ideal balun), gain Adm = V(DP,DN)/V(RFINP,RFINN);
*   common-mode drive (vcm), gain Acm = ((V(DP)+V(DN))/2) / ((V(RFINP)+V(RFINN))/2).
* rejection_db is the least Adm/Acm in dB over 2.40-2.48 GHz. Zin,cm = V,cm / (I(RFINP)+I(RFINN)) goes to
* rfpost.py (the post), which prints its least real part over 0.5-10 GHz. Last, a 0.3 ns common-mode
* pulse at the pins in a transient: kick_ratio is the peak-to-peak common-mode ringing at the buffer
* input 20-30 ns after it over that of 1-5 ns (a decaying kick is well below 1).
.include fixture_ss.sp
vsrc in 0 dc 0 ac 1
ebalp srcp cmn in 0 0.5
ebaln srcn cmn in 0 -0.5
vcm cmn 0 dc 0 ac 0 pulse(0 50m 1n 50p 50p 0.3n 1)
rsp srcp rfinp 50
rsn srcn rfinn 50
.control
set num_threads=1
.include sar_op.inc
ac lin 1901 0.5e9 10e9
let gdm = db((v(xdut.dp) - v(xdut.dn)) / (v(rfinp) - v(rfinn)))
set dmplot = $curplot
alter vsrc acmag = 0
alter vcm acmag = 1
ac lin 1901 0.5e9 10e9
let gcm = db((v(xdut.dp) + v(xdut.dn)) / (v(rfinp) + v(rfinn)))
let rej = {$dmplot}.gdm - gcm
meas ac rejection_db min rej from=2.40e9 to=2.48e9
meas ac gdm_db find {$dmplot}.gdm at=2.44e9
meas ac gcm_db find gcm at=2.44e9
let zin_cm = ((v(rfinp) + v(rfinn)) / 2) / ((v(cmn) - v(rfinp)) / 50 + (v(cmn) - v(rfinn)) / 50)
set wr_vecnames
set wr_singlescale
wrdata zin_cm.dat zin_cm
alter vcm acmag = 0
tran 5p 30n
let vcmo = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran kick_early pp vcmo from=1n to=5n
meas tran kick_late pp vcmo from=20n to=30n
let kick_ratio = kick_late / kick_early
print kick_ratio
.endc
.end
