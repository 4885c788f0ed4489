esker-wake noise: noise figure from a 100 ohm differential source at 2.44 GHz, and F-1 by block (DR-15)
* The bias code comes from a SAR search on op (sar_op.inc); then .noise at the buffered outputs with
* HALF off. One source drives the pins through an ideal balun and two 50 ohm resistors rsp and rsn, which
* sit at the circuit's temperature; rfpost.py (the post) refers their share of the output noise to 290 K.
* The kit's PSP models set swigate = 1, so .noise includes each MOS's induced gate noise (its _igig term)
* beside its channel noise (_idid); no estimate of gate noise is added on top (DR-15). With rfmode = 0 the
* gate is ideal: the distributed gate resistance R/(12N^2) is in no figure here.
* The post also prints F-1 by block at 2.44 GHz from every device's output noise (noise_dev.dat): each
* block's noise power at the output over the source's at 290 K, fm1_pair, fm1_cascodes, fm1_followers,
* fm1_rsh, fm1_lg, fm1_load_coils, fm1_deg_coils, fm1_mixer, fm1_rb, fm1_mim, fm1_bias and fm1_other
* (anything its instance path does not place), which add up to F-1 (fm1_sum_err); and the induced gate
* noise, fm1_igate (all _igig terms), fm1_igate_pair, igate_share (of F-1), igate_share_pair (of the pair's).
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
set wr_vecnames
set wr_singlescale
* every vector of the noise1 plot, before any let adds one: each device's noise and its terms
wrdata noise_dev.dat all
let temp_rsp_c = onoise_spectrum*0 + @rsp[temp]
let temp_rsn_c = onoise_spectrum*0 + @rsn[temp]
wrdata noise.dat onoise_spectrum onoise_rsp onoise_rsn temp_rsp_c temp_rsn_c
* wide: a second .noise, 1.44 to 3.44 GHz in 50 MHz steps (41 points, 2.44 GHz on the grid), written to
* noise_wide.dat with the columns of noise.dat, for the datasheet's NF curve (the post reads neither it
* nor this run: every printed figure comes from the band's run above)
noise v(outp,outn) vsrc lin 41 1.44e9 3.44e9 1
setplot previous
let temp_rsp_c = onoise_spectrum*0 + @rsp[temp]
let temp_rsn_c = onoise_spectrum*0 + @rsn[temp]
wrdata noise_wide.dat onoise_spectrum onoise_rsp onoise_rsn temp_rsp_c temp_rsn_c
.endc
.end
