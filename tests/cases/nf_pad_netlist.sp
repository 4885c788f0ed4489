* NF known answer, included by nf_pad_*.sp (which set .param loss_db and .temp):
* a matched 100 ohm differential pi pad of loss L = 10^(loss_db/10) between the noise bench's source
* (vsrc, ideal balun, rsp and rsn of 50 ohm at top level) and a noiseless 100 ohm load.
* Expected, all at T: F = 1 + (L - 1)*T/290, so F = L at 290 K.

* pi pad in a Z = 100 ohm line, K = 10^(loss_db/20) (voltage ratio):
*   each shunt Z*(K+1)/(K-1) across the line, series Z*(K^2-1)/(2K) split half into each leg
.param zp=100 kp={pow(10, loss_db/20)}
.param rshunt_pad={zp*(kp+1)/(kp-1)} rleg_pad={zp*(kp*kp-1)/(4*kp)}

* source exactly as in the noise bench: one vsrc, ideal balun, two 50 ohm resistors
vsrc in 0 dc 0 ac 1
ebp sp 0 in 0 0.5
ebn sn 0 in 0 -0.5
rsp sp rfinp 50
rsn sn rfinn 50

* the device under test: balanced pi pad from rfinp/rfinn to outp/outn
ra1 rfinp rfinn {rshunt_pad}
rlp rfinp outp {rleg_pad}
rln rfinn outn {rleg_pad}
ra2 outp outn {rshunt_pad}

* noiseless load: its noise is no part of the pad's NF (a noisy 100 ohm would add kT too)
rload outp outn 100 noisy=0

.control
set num_threads=1
* --- the noise bench's lines (from here to the last wrdata) ---
noise v(outp,outn) vsrc lin 9 2.40e9 2.48e9 1
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise_dev.dat all
let temp_rsp_c = onoise_spectrum*0 + @rsp[temp]
let temp_rsn_c = onoise_spectrum*0 + @rsn[temp]
wrdata noise.dat onoise_spectrum onoise_rsp onoise_rsn temp_rsp_c temp_rsn_c
.endc
