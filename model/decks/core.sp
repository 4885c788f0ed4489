esker-wake model, block bench: the drawn core alone (extracted) over its tail current
* The core (lna_core, the pair with its cascodes, tail and replica) is biased by its own bias_mirror and
* idac6 at the codes of codes.inc, EN high, HALF off, DP and DN at VDD and SP and SN at TAIL (the DC the
* coils leave them at). Its ports are driven in differential mode by noiseless E sources from three
* drive nodes, half the drive on the P side and minus half on the N side:
*   gates   GP/GN = VBG +- vg/2   (vg from gdrv)
*   sources SP/SN = TAIL +- vs/2  (vs from sdrv)
*   drains  DP/DN = VDD +- vd/2   (vd from ddrv)
* and 0 V sources (vgpm ...) read each port's current. At each code it prints:
*   core_op   code, tail current and the mirror diode's current (A), VBG, VTAIL, TAIL (V)
*   core_y    the P-side port currents into the core, real parts then imaginary parts, at 100 MHz (lo)
*             and at 2.40, 2.44 and 2.48 GHz (rf), for a 1 V differential drive of one port at a time
*             (so the half circuit sees 0.5 V): the columns of the differential-mode half circuit's
*             admittance matrix (model/fit.py)
*   core_dc   the differential drain current against the differential gate voltage, -40..40 mV, for
*             the pair's third-order transconductance (with its tail free, as in the LNA at the
*             tones' difference frequency)
*   core_x    the P-side currents into the core at G, S and D (ports AC-shorted) for 1 A injected into XP
*             (and drawn from XN), at 100 MHz and in the band, as core_y
*   core_noise  the differential drain noise current (A/sqrt(Hz)) with every port AC-shorted, at
*             0.5 GHz and 2.44 GHz: the channel noise of the pair and the cascodes (model/fit.py)
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
* the base's reference as in the LNA: Rref (two rppd units of cal_comparator's, 2u x 12.8u) from VDD
* carrying the SoC's 75 uA, sampled by bias_mirror with CMP_EN low (no comparator here)
xrref1 vdd rrm 0 rppd w=2u l=12.8u m=1 b=0
xrref2 rrm iref 0 rppd w=2u l=12.8u m=1 b=0
iref iref 0 75u
vcmpen cmp_en 0 0
xbias idac vtail vbg vpb iref cmp_en en vdd 0 bias_mirror
xdac b5 b4 b3 b2 b1 b0 half vpb idac en vdd 0 idac6
* lna_core_x is lna_core with its inner nets XP and XN (the pair's drains, the cascodes' sources) brought
* out as two more ports (core_x.spice, written by model/bench.py from the run's netlist); they carry no DC
xcore gp gn sp sn tail dp dn vbg vtail rep en vdd 0 xp xn lna_core_x
.include core_x.spice
* an AC current into XP and out of XN (no DC): the Norton transfer of a current inside the core, between
* the pair and its cascode, to the shorted ports
ixp 0 xp dc 0 ac 0
ixn 0 xn dc 0 ac 0 180
* the replica's drain at VDD (in the LNA it sits below VDD by its Rrep drop; it does not touch the pair)
vrep rep vdd 0
* port drives (noiseless) and current probes
vgd gdrv 0 dc 0 ac 0
vsd sdrv 0 dc 0 ac 0
vdd_d ddrv 0 dc 0 ac 0
egp gpi vbg gdrv 0 0.5
egn gni vbg gdrv 0 -0.5
vgpm gpi gp 0
vgnm gni gn 0
esp spi tail sdrv 0 0.5
esn sni tail sdrv 0 -0.5
vspm spi sp 0
vsnm sni sn 0
edp dpi vdd ddrv 0 0.5
edn dni vdd ddrv 0 -0.5
vdpm dpi dp 0
vdnm dni dn 0
* drain noise current as a voltage (1 V per A, noiseless H sources) for .noise
hdp ndp 0 vdpm 1
hdn ndn 0 vdnm 1
.control
set num_threads=1
op
let tmp = v(vdd)
set vddv = "$&tmp"
.include codes.inc
foreach code $codes
  * the code's bits: b5 .. b0
  let rem = $code
  foreach bit vb5 vb4 vb3 vb2 vb1 vb0
    let lv = 0
    if rem ge 32
      let lv = $vddv
      let rem = rem - 32
    end
    alter $bit dc = $&lv
    let rem = rem * 2
    set rem = "$&rem"
    let rem = $rem
  end
  op
  let it = -(i(vspm) + i(vsnm))
  let vb = v(vbg)
  let vt = v(vtail)
  let vtl = v(tail)
  let imd = @n.xbias.xmd.nsg13_lv_nmos[ids]
  echo "core_op $code $&it $&imd $&vb $&vt $&vtl"
  * one port at a time: gates, sources, drains
  foreach port vgd vsd vdd_d
    alter $port acmag = 1
    ac lin 1 100e6 100e6
    let ig = i(vgpm)
    let is = i(vspm)
    let id = i(vdpm)
    let igr = real(ig)
    let igi = imag(ig)
    let isr = real(is)
    let isi = imag(is)
    let idr = real(id)
    let idi = imag(id)
    echo "core_y $code $port lo $&igr $&igi $&isr $&isi $&idr $&idi"
    ac lin 3 2.40e9 2.48e9
    let ig = i(vgpm)
    let is = i(vspm)
    let id = i(vdpm)
    let igr = real(ig)
    let igi = imag(ig)
    let isr = real(is)
    let isi = imag(is)
    let idr = real(id)
    let idi = imag(id)
    echo "core_y $code $port rf $&igr $&igi $&isr $&isi $&idr $&idi"
    alter $port acmag = 0
  end
  alter ixp acmag = 1
  alter ixn acmag = 1
  ac lin 1 100e6 100e6
  let ig = i(vgpm)
  let is = i(vspm)
  let id = i(vdpm)
  let igr = real(ig)
  let igi = imag(ig)
  let isr = real(is)
  let isi = imag(is)
  let idr = real(id)
  let idi = imag(id)
  echo "core_x $code lo $&igr $&igi $&isr $&isi $&idr $&idi"
  ac lin 3 2.40e9 2.48e9
  let ig = i(vgpm)
  let is = i(vspm)
  let id = i(vdpm)
  let igr = real(ig)
  let igi = imag(ig)
  let isr = real(is)
  let isi = imag(is)
  let idr = real(id)
  let idi = imag(id)
  echo "core_x $code rf $&igr $&igi $&isr $&isi $&idr $&idi"
  alter ixp acmag = 0
  alter ixn acmag = 0
  noise v(ndp,ndn) vgd lin 2 0.5e9 2.44e9 1
  setplot previous
  let sn = onoise_spectrum
  echo "core_noise $code $&sn"
  dc vgd -0.04 0.04 0.002
  let idiff = i(vdpm) - i(vdnm)
  echo "core_dc $code $&idiff"
end
.endc
.end
