esker-wake model, block bench: the passives and the followers by .ac and .noise
* Three blocks, each alone, at 2.40, 2.44 and 2.48 GHz (model/fit.py reads the admittances; each echo
* gives the real parts, then the imaginary parts):
*   rf_input      the pins' DC blocks Cc and the gate-bias resistors Rb, VBG AC-grounded. Differential
*                 drive of the pins (pdrv) or of GP0/GN0 (qdrv), half on each side; prints the P-side
*                 currents into the block at the pin and at GP0 (the half circuit's 2-port admittance).
*   core_passives the shunt Rsh across DP-DN and the MIM tank capacitors, differential drive of DP/DN
*                 (tdrv); prints the current into DP (the half circuit's load admittance). TAIL at a DC
*                 source: its bypass carries no differential current.
*   sf_buffer     one follower at its LNA bias (IN at VDD, EN high) into the mixer model (200 fF || 1 kohm):
*                 the current into IN and V(OUT) per volt at IN; then .noise at OUT with IN AC-grounded
*                 (the follower's channel noise and the mixer resistor's, V/sqrt(Hz)).
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* rf_input: VBG at a DC level near the pair's gate bias
vvbg vbg 0 0.8
vpd pdrv 0 dc 0 ac 0
vqd qdrv 0 dc 0 ac 0
epp pinpi 0 pdrv 0 0.5
epn pinni 0 pdrv 0 -0.5
vppm pinpi pinp 0
vpnm pinni pinn 0
eqp gp0i vbg qdrv 0 0.5
eqn gn0i vbg qdrv 0 -0.5
vqpm gp0i gp0 0
vqnm gn0i gn0 0
xrfin pinp pinn gp0 gn0 vbg 0 rf_input
* core_passives: DP/DN at VDD, TAIL at its usual DC
vtd tdrv 0 dc 0 ac 0
etp dpi vdd tdrv 0 0.5
etn dni vdd tdrv 0 -0.5
vtpm dpi dp 0
vtnm dni dn 0
vtail tail 0 0.3
xpas dp dn tail 0 core_passives
* sf_buffer with the mixer model
vfd fin vdd dc 0 ac 0
vfm fin fbin 0
xbuf fbin fout en vdd 0 sf_buffer
rmix fout 0 1k
cmix fout 0 200f
.control
set num_threads=1
* rf_input, pins driven
alter vpd acmag = 1
ac lin 3 2.40e9 2.48e9
let ip = i(vppm)
let iq = i(vqpm)
let ipr = real(ip)
let ipi = imag(ip)
let iqr = real(iq)
let iqi = imag(iq)
echo "rfin_y pin $&ipr $&ipi $&iqr $&iqi"
alter vpd acmag = 0
* rf_input, GP0/GN0 driven
alter vqd acmag = 1
ac lin 3 2.40e9 2.48e9
let ip = i(vppm)
let iq = i(vqpm)
let ipr = real(ip)
let ipi = imag(ip)
let iqr = real(iq)
let iqi = imag(iq)
echo "rfin_y gp0 $&ipr $&ipi $&iqr $&iqi"
alter vqd acmag = 0
* core_passives
alter vtd acmag = 1
ac lin 3 2.40e9 2.48e9
let it = i(vtpm)
let itr = real(it)
let iti = imag(it)
echo "pas_y $&itr $&iti"
alter vtd acmag = 0
* sf_buffer: input current and gain, then its output noise with IN AC-grounded
alter vfd acmag = 1
ac lin 3 2.40e9 2.48e9
let ii = i(vfm)
let av = v(fout)
let iir = real(ii)
let iii = imag(ii)
let avr = real(av)
let avi = imag(av)
echo "buf_y $&iir $&iii $&avr $&avi"
noise v(fout) vfd lin 3 2.40e9 2.48e9 1
setplot previous
let sn = onoise_spectrum
echo "buf_noise $&sn"
.endc
.end
