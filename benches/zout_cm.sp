esker-wake zout_cm: real part of the common-mode output impedance at DP/DN, 10 MHz to 10 GHz (DR-35)
* The cascodes' gates sit on VCG: MS1's on-resistance (80 to 131 ohm) to VDD, 2.7 pF of MIM to VSS. A
* resistive gate with a capacitive source (XP, XN) and an inductive drain load is the structure of an
* oscillator, so the real part of what DP and DN show in common mode is checked over the whole band.
* The bias code comes from the SAR search on op (sar_op.inc), then .ac with HALF off; the RF inputs are
* terminated in the bench's 50 ohm a side and not driven. A 1 A AC current goes into DP and one into DN,
* in phase: Zout,cm = Vcm / (I(DP) + I(DN)) with Vcm = (V(DP) + V(DN)) / 2, both nodes together, as the
* cm bench's Zin,cm; 100 points a decade. It includes what hangs on DP and DN: the load transformer to
* VDDLNA, core_passives, the followers and the cascodes. It prints the least real part and where, and the
* real part at 2.44 GHz. Not a sign-off row: the specification sets no limit on it; a negative real part
* would show a CM oscillation that cm_kick and re_zin_cm could miss from the input side.
.include fixture_ss.sp
rsp rfinp 0 50
rsn rfinn 0 50
iop 0 xdut.dp dc 0 ac 1
ion 0 xdut.dn dc 0 ac 1
.control
set num_threads=1
.include sar_op.inc
ac dec 100 10e6 10e9
let zout_cm = ((v(xdut.dp) + v(xdut.dn)) / 2) / 2
let rz = real(zout_cm)
let npt = length(rz)
let k = 0
let kmin = 0
while k < npt
  if rz[k] < rz[kmin]
    let kmin = k
  end
  let k = k + 1
end
let re_zout_cm_min_ohm = rz[kmin]
let f_re_zout_cm_min_mhz = real(frequency[kmin]) / 1e6
meas ac re_zout_cm_2g44_ohm find rz at=2.44e9
let xz = imag(zout_cm)
meas ac im_zout_cm_2g44_ohm find xz at=2.44e9
print re_zout_cm_min_ohm f_re_zout_cm_min_mhz re_zout_cm_2g44_ohm im_zout_cm_2g44_ohm
set wr_vecnames
set wr_singlescale
wrdata zout_cm.dat zout_cm
.endc
.end
