esker-wake noise: noise figure from a 100 ohm differential source at 2.44 GHz (ngspice channel noise)
* The bias code comes from a SAR search on op (sar_op.inc); then .noise at the buffered outputs with
* HALF off. One source drives the pins through an ideal balun and two 50 ohm resistors rsp and rsn, which
* sit at the circuit's temperature; rfpost.py (the post) refers their share of the output noise to 290 K.
* ngspice's MOS models omit induced gate noise, so this NF is optimistic.
.include fixture_ss.sp
vsrc in 0 dc 0 ac 1
ebalp srcp 0 in 0 0.5
ebaln srcn 0 in 0 -0.5
rsp srcp rfinp 50
rsn srcn rfinn 50
.control
set num_threads=1
.include sar_op.inc
noise v(outp,outn) vsrc lin 9 2.40e9 2.48e9 1
setplot previous
let temp_rsp_c = onoise_spectrum*0 + @rsp[temp]
let temp_rsn_c = onoise_spectrum*0 + @rsn[temp]
set wr_vecnames
set wr_singlescale
wrdata noise.dat onoise_spectrum onoise_rsp onoise_rsn temp_rsp_c temp_rsn_c
.endc
.end
