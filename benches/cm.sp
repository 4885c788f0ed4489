esker-wake cm: common-mode rejection, Re Zin,cm from 10 MHz to 10 GHz, and a common-mode kick (DR-5, DR-13)
* The bias code comes from a SAR search on op (sar_op.inc); then .ac runs with HALF off:
*   differential drive (vsrc through an ideal balun), gain Adm = V(DP,DN)/V(RFINP,RFINN);
*   common-mode drive (vcm), gain Acm = ((V(DP)+V(DN))/2) / ((V(RFINP)+V(RFINN))/2).
* rejection_db is the least Adm/Acm in dB over 2.40-2.48 GHz (5 MHz steps). Zin,cm = V,cm / (I(RFINP)+I(RFINN)),
* 100 points a decade from 10 MHz to 10 GHz, goes to rfpost.py (the post), which prints its least real part
* (DR-13: with 32 ohm of tail damping it was -27 ohm at 116 MHz, below the 0.5 GHz where the row began).
* Below 10 MHz the DC blocks Cc isolate the gates: from 1 kHz to 10 MHz Re Zin,cm is that of the gate
* bias, 10.9 kohm or more (ff_cold, tt, ss_hot), and the CM gain to the drains under 0.003.
* Last, a common-mode kick in two transients; each ratio is the peak-to-peak ringing late after the kick over
* that early after it (a decaying kick is well below 1), and kick_ratio is the worse of the two:
*   kick_ratio_r: the bench's source, 25 ohm in CM; a 0.3 ns, 50 mV pulse on vcm; the CM at the buffer
*     input, 20-30 ns over 1-5 ns.
*   kick_ratio_l: an inductive CM termination with no resistance in the CM path: a lossless 6 uH choke
*     from each pin to ground (3 uH in CM, as a test fixture's bias-tee chokes or a board's shunt chokes
*     give) and 100 ohm across the pins for the DM source. 3 uH resonates with the input's ~0.6 pF of CM
*     capacitance near 115 MHz, where Re Zin,cm was least: the hardest case, since the ringing then decays
*     only through Re Zin,cm (tau = 2L/Re Zin,cm), and it grows if Re Zin,cm < 0 there (kick_ratio_l 3.8 at
*     ff_cold with the 32 ohm damping). A 1 ns, 10 uA current pulse into each pin (~30 mV at the pins); the
*     period is ~9 ns, so the CM at the pins is compared 200-250 ns over 1-21 ns.
.include fixture_ss.sp
vsrc in 0 dc 0 ac 1
ebalp srcp cmn in 0 0.5
ebaln srcn cmn in 0 -0.5
vcm cmn 0 dc 0 ac 0 pulse(0 50m 1n 50p 50p 0.3n 1)
rsp srcp rfinp 50
rsn srcn rfinn 50
* the inductive termination, open (1 Tohm in series) until the second kick
rchp rfinp chp 1e12
lchp chp 0 6u
rchn rfinn chn 1e12
lchn chn 0 6u
rdmt rfinp rfinn 1e12
ikp 0 rfinp dc 0 pulse(0 0 1n 50p 50p 1n 1)
ikn 0 rfinn dc 0 pulse(0 0 1n 50p 50p 1n 1)
.control
set num_threads=1
.include sar_op.inc
let tmp = icore_ma
set icore_s = "$&tmp"
* band: 5 MHz steps, 17 points in 2.40-2.48 GHz, both edges on the grid
ac lin 17 2.40e9 2.48e9
let gdm = db((v(xdut.dp) - v(xdut.dn)) / (v(rfinp) - v(rfinn)))
set dmplot = $curplot
alter vsrc acmag = 0
alter vcm acmag = 1
ac lin 17 2.40e9 2.48e9
let gcm = db((v(xdut.dp) + v(xdut.dn)) / (v(rfinp) + v(rfinn)))
let rej = {$dmplot}.gdm - gcm
meas ac rejection_db min rej from=2.40e9 to=2.48e9
meas ac gdm_db find {$dmplot}.gdm at=2.44e9
meas ac gcm_db find gcm at=2.44e9
* wide: 100 points a decade, 10 MHz to 10 GHz
ac dec 100 10e6 10e9
let zin_cm = ((v(rfinp) + v(rfinn)) / 2) / ((v(cmn) - v(rfinp)) / 50 + (v(cmn) - v(rfinn)) / 50)
set wr_vecnames
set wr_singlescale
wrdata zin_cm.dat zin_cm
alter vcm acmag = 0
* kick 1: the bench's 25 ohm CM source
tran 5p 30n
let vcmo = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran kick_early_r pp vcmo from=1n to=5n
meas tran kick_late_r pp vcmo from=20n to=30n
let kick_ratio_r = kick_late_r / kick_early_r
wrdata kick_r.dat vcmo
set rplot = $curplot
* kick 2: chokes to ground, 100 ohm across the pins, no CM resistance; current kick into the pins.
* After a tran, a later op or tran of this deck starts from a wrong operating point (TAIL -0.95 V, the
* pair's sources 10 V); reset clears it and undoes every alter, so the searched code is set again and the
* core current checked against the search's before the kick runs.
reset
set wt = 32
let rest = $code
foreach bit vb5 vb4 vb3 vb2 vb1 vb0
  if rest ge $wt
    alter $bit dc = $vddv
    let rest = rest - $wt
  end
  let tmp = $wt / 2
  set wt = "$&tmp"
end
op
let icore_l_ma = -i(vddl) * 1000
let icore_dev = abs(icore_l_ma / $icore_s - 1)
print icore_l_ma icore_dev
if icore_dev gt 1e-4
  echo "cm: the code set again after reset does not give the searched core current: no kick_ratio"
else
  alter rsp = 1e12
  alter rsn = 1e12
  alter rchp = 1e-3
  alter rchn = 1e-3
  alter rdmt = 100
  alter @vcm[pulse] = [ 0 0 1n 50p 50p 0.3n 1 ]
  alter @ikp[pulse] = [ 0 10u 1n 50p 50p 1n 1 ]
  alter @ikn[pulse] = [ 0 10u 1n 50p 50p 1n 1 ]
  tran 20p 250n
  let vcmo = (v(xdut.dp) + v(xdut.dn)) / 2
  let vcmi = (v(rfinp) + v(rfinn)) / 2
  wrdata kick_l.dat vcmo vcmi
  meas tran kick_early_l pp vcmi from=1n to=21n
  meas tran kick_late_l pp vcmi from=200n to=250n
  let kick_ratio_l = kick_late_l / kick_early_l
  let kick_ratio_r = {$rplot}.kick_ratio_r
  if kick_ratio_l gt kick_ratio_r
    let kick_ratio = kick_ratio_l
  else
    let kick_ratio = kick_ratio_r
  end
  print kick_ratio_r kick_ratio_l kick_ratio
end
.endc
.end
