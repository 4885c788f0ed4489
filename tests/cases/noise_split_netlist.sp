* F-1 split known answer, included by noise_split_*.sp (which set .temp): three resistors in series with
* the noise bench's source (vsrc, ideal balun, rsp and rsn of 50 ohm) and a noiseless 100 ohm load, placed
* at instance paths that rfpost.py groups as the gate coils (xdut.xlgp), the shunt (xdut.xpas.xrsh) and
* a device of the core that no block names (xdut.xcore.xrq, as in an extracted core: `other`).
* One loop carries every noise voltage to the load alike, so each resistor's share of F-1 is its
* resistance over the source's 100 ohm, times T/290 (the post refers the source to 290 K):
*   fm1_lg = 0.10 T/290,  fm1_rsh = 0.20 T/290,  fm1_other = 0.05 T/290,  every other block 0.
.subckt leg a b r=1
r1 a b {r}
.ends leg
.subckt passives a b
xrsh a b leg r=20
.ends passives
.subckt core a b
xrq a b leg r=5
.ends core
.subckt dut inp inn outp outn
xlgp inp m1 leg r=10
xpas m1 outp passives
xcore inn outn core
.ends dut

* source exactly as in the noise bench: one vsrc, ideal balun, two 50 ohm resistors
vsrc in 0 dc 0 ac 1
ebp sp 0 in 0 0.5
ebn sn 0 in 0 -0.5
rsp sp rfinp 50
rsn sn rfinn 50

xdut rfinp rfinn outp outn dut
* noiseless load: its noise is no part of the split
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
