# esker-wake: review table

The findings of the design review of the plan (DR-1 to DR-11) and of the review of the first landing
(DR-12 to DR-16), each with the bench, row or test that guards it in this project and its status after
the sign-off run named in the README's table of results (every row on the extracted core).
"Guarded" means the named row or test runs in that sign-off run and was met there; anything else is said.

| finding | what it changed | guarded by | status |
|---|---|---|---|
| DR-1 comparator decided on the previous trial code | cal_comparator evaluates on CLK falling (PHI = not CLK and CMP_EN and EN), resets while CLK is high | rows wake_time, bias_trimmed (trim bench, 5 corners, 8 samples) and rtl_failures (Verilator bench whose comparator model answers with latency) | guarded |
| DR-2 DAC range and rounding | I = s T (0.72 + 0.0115 code); VPB from the base alone; half-LSB unit | row trim_code (2..61, every sample, 5 corners); row bias_untrimmed (reported) | guarded; the half-LSB unit is steered the other way round from the architecture's words (design notes, Calibration, "HALF added half an LSB in the wrong direction"), so that the result rounds to nearest |
| DR-3 MSB decided before the bias was up | two cycles of hold; Rb Cc <= 40 ns (11 ns here); EN 5 ns before and after a CLK rising edge, worse kept | wake and trim benches (both EN phases); rows wake_time, bias_trimmed | guarded; VBG and VPB needed stronger branches to settle within the hold (design notes, RF path) |
| DR-4 tank Q set the gain | differential rppd shunt across DP-DN, loaded Q about 5 | row gain (5 corners); row re_zin_dm (s11 bench, 10 MHz to 10 GHz) | guarded; Rsh is about 600 ohm and the load coils 1.0 nH, not the budget's 170 ohm and 0.8 nH (design notes, RF path) |
| DR-5 capacitive tail, negative CM input resistance | 60 pF tail bypass, R-C damped (about 64 ohm since DR-13) | rows re_zin_cm (5 corners), cm_kick (a CM kick in a transient decays) and cm_rejection | guarded |
| DR-6 IREF without a DC path in power-down | Rrep, Rref plain rppd to VDD; IREF flows exactly while EN is high in every bench | wake, trim, power and pd benches start with EN low; rows wake_done, pd_current, pd_current_tt | guarded |
| DR-7 follower and comparator clock on in power-down | sf_buffer drain switch; comparator clock gated by CMP_EN and EN; comparator latch cleared by EN | rows pd_current (stretch, 85 C corners) and pd_current_tt | guarded |
| DR-8 two-state simulator never applied the reset code | sar_cal outputs gated by the EN level and its synchronised copy | rtl bench (EN low from t = 0 without CLK, CLK 1 us after EN, EN falling mid-search); row wake_done | guarded |
| DR-9 trim error understated | replica 4 + 4 units; Rref = 4 Rrep; tail Vds about 0.3 V; rounding by HALF | row bias_trimmed, 8 samples at each of five corners; row cmp_offset (stretch, reported) | guarded: met at every corner and sample, worst 1.75 % (esker-wake, Results); the comparator's offset (row cmp_offset, reported: sigma 2.0 mV, largest 3.8 mV over 8 samples at tt) is over its 1.25 mV budget and is the largest term |
| DR-10 buffer's noise share | follower sized for the gm it gets | row nf (5 corners); the model bench prints its own F-1 split (fm1_model_*) beside the noise bench's fm1_* at each corner | guarded for the transistors; the model's split is printed at five corners (the datasheet's noise section puts the two side by side) |
| DR-11 stability nowhere measured | minimum Re Zin, DM and CM, 10 MHz to 10 GHz (DR-13) | rows re_zin_dm, re_zin_cm (5 corners); the wake PNG of make wake | guarded |
| DR-12 tail and replica tail at the saturation edge at 85 C | tail, replica-tail, diode and VBG-copy units 20u/1u (were 10u/2u); VBG branch PMOS twice as wide; Rb re-centres the codes; an EN switch in the VBG copy's drain (its leakage) | row headroom (headroom bench, 5 corners: least vds - vdss of pair, cascodes, tail, replica, mirror and DAC sources, VBG branch, followers; the core's units through probes at its node voltages) | guarded |
| DR-13 negative CM input resistance at 86-233 MHz | tail bypass damping about 64 ohm (was 32); Re Zin rows from 10 MHz | rows re_zin_cm and re_zin_dm (10 MHz to 10 GHz, 5 corners); row cm_kick, the worse of a resistive and an inductive (3 uH CM choke, resonant near 115 MHz) termination | guarded |
| DR-14 sar_cal missed its reset in a four-state or randomly initialised simulation | synchroniser also as level-cleared latches beside the flops; states outside the legal ones return to the hold | rows rtl_reset and rtl_reset_failures (Icarus reset test, bench rtl_reset); row rtl_failures (Verilator bench, random initialisation also without +clocked_start); planted fault sar_reset_dropped | guarded; the architecture's "two-flop synchroniser" now has a latch copy beside it (design notes, Calibration) |
| DR-15 noise bench's premise on induced gate noise | the noise bench says .noise includes PSP's induced gate noise; F-1 split by block and the induced-gate share printed; the model estimates the gate-noise term from the channel-noise model (Zhou, sections 2.6 and 2.7) as a check, never added to the bench's NF | noise bench figures fm1_* and igate_share (printed, no row); model bench figures igate_est_fm1, rg_fm1 and nf_optimism_db (printed, no row); rows nf and nf_tt | split and check printed; the thesis's estimate is about eight times PSP's for the pair (design notes, Model) |
| DR-16 the user's view | make test streams the sign-off; a bad CORNER refused before any build; the wake PNG marks each wake-up's +-3 % band and t_settle and names the wake-up of the printed figure; .ci/run installs python3-venv only where venv fails and prints what apt installed; the rppd vmax warning read in the model's source (design notes, Tools) | by reading the output of each command on a fresh clone (closing note of this issue) | read on a fresh clone |

## Review of the release (DR-17 to DR-25) and of the plan (DR-26 to DR-30)

Each finding with what this project changed for it, the row or test that guards it, and its status
after the sign-off runs named in the README's table of results (both configurations, `signoff run
signoff/lna_core.toml` and `signoff run signoff/esker_wake.toml`). "Pending" means the row runs in those
runs, is not met, and stands in signoff/pending with its figure and reason.

| finding | what it changed | guarded by | status |
|---|---|---|---|
| DR-17 the drawn core's RF wiring resistance in no figure | gate strips and source sheets with via arrays up to TopMetal1/TopMetal2, ports at the links' centres; the cascodes' drains under sheets of metal2 to TopMetal1 joined by TopMetal2 bands and spines, the tail's drains under metal3 plates and a metal4 plane; the model counts the gate and source wiring (wiring_fm1) and the datasheet's list of what .noise leaves out names it | drawn bench (layout/drawn.py, known-answer tests in tests/test_drawn.py): rows r_gate, r_source, r_drain, r_tail on the core alone; model bench figure wiring_fm1 | guarded: the four rows met (r_gate 0.483 ohm, r_source 0.164, r_drain 0.366, r_tail 0.204) |
| DR-18 the trimmed bias holds only at the supply where it was trimmed | the base current from IREF: an OTA servo over three of Rref's rppd units, its reference V(IREF) sampled on a MIM while the comparator does not clock (attempt 2; design notes, Calibration) | bench supply_step, row supply_step (five corners) | guarded: 1.06 % at tt, 1.28 % at worst (ss_hot) in the sign-off run |
| DR-19 much of the pair far from a substrate tie | ptap stripes in channels A and C and in the tail array; the script's comments say what is drawn | drawn bench, row tie_distance (<= 10 um); planted layout fault tie_stripe_dropped (a stripe left out), caught by tie_distance | guarded |
| DR-20 the datasheet's linearity is the pair's, not the outputs' | not in this issue: the followers' bias belongs to the issue that draws them, the two-tone bench to the modes' issue | none yet | open (later issues) |
| DR-21 the model counts the pair's induced gate noise twice | not in this issue (the modes' issue) | none yet | open (later issue) |
| DR-22 the symmetry row's limit chosen to catch the planted slip | VTAIL line and the outer channel's gate bus re-routed so DP and DN see the same neighbours; gate_cap_mismatch replaced; the planted fault is now one that a row a designer cares about catches (DR-19's) | drawn bench, row pn_coupling (<= 1 fF, limit argued in signoff/lna_core.toml from the CM-to-DM conversion) | guarded: 0.951 fF (SN-DP against SP-DN); the 180 degree crossover that DR-32 asks for is not drawn (below) |
| DR-23 the trim range nearly used up at ss_cold | DR-18's base current, in the bias's own runs, spreads the untrimmed current by about 10 % (was 42 %; at ss_hot the sign-off run reads 25 to 52 % at the end of the hold, where VPB has not settled); idac6's LSB base/125 (0.52 % of T) and the base copy re-centre the codes | row trim_code (6..57, every sample, five corners); make mc | guarded by trim_code on 8 samples a corner (24 to 56 in the sign-off run); make mc at 64 samples (docs/mc.md): codes 20 to 40 at tt and 32 to 56 at ss_cold, worst trimmed error 3.69 % (the release's 2.90 %; signoff/pending, bias_from_iref) |
| DR-24 the power-down row's margin and the logic left out | leakage found device by device (design notes, Power-down); the cascodes' gates on VCG, switched to VSS with EN low (drawn, DR-35); the logic's leakage from its Liberty printed by the flow bench and given in the datasheet beside the pd figure | rows pd_current (stretch), pd_budget (<= 1 uA at ff_hot), logic_leakage (reported) | guarded: pd 0.747 uA at ff_hot |
| DR-25 a new user's small frictions | not in this issue (the issue that draws the calibration path) | none yet | open (later issue) |
| DR-26 the NF budget could not be met by its split | row nf_budget at tt; what each layout change moved is in the design notes (three attempts: the redraw, the gate links' spacing, the cascode row abutted) | row nf_budget (<= 2.8 dB, tt) | pending: 2.951 dB after three recorded attempts; the shared diffusion of DR-33 is what is left |
| DR-27 the cold-start budget tighter than the design | the cold start stays as signed off | rows wake_time, wake_time_tt, wake_done (both EN phases) | guarded |
| DR-28 a base current from IREF collides with the comparator and the range bench | the base copy holds IREF's node at VDD - IREF Rref (an OTA gate and a sampling switch only on it); the RANGE bench belongs to the modes' issue | rows bias_trimmed, trim_code, code_match | guarded for the trim; RANGE open (later issue) |
| DR-29 one tracking decision cannot give +-1 LSB in 0.3 us | not in this issue (the modes' issue) | none yet | open (later issue) |
| DR-30 the warm start had no defined reset | not in this issue (the modes' issue) | none yet | open (later issue) |

## Review of the RF-grade core's first landing (DR-31 to DR-36)

Each finding with what this project changed for it, the row or test that guards it, and its status
after the sign-off runs named in the README's table of results.

| finding | what it changed | guarded by | status |
|---|---|---|---|
| DR-31 the base copy from IREF watched a node that the comparator kicks | the cause confirmed by the committed deck benches/kick_confirm.sp (codes 47 on the kicked pin, 40 on an unkicked copy, 40 on op); the OTA's reference sampled on a 2 pF MIM through a switch open while CMP_EN is high and closed about 60 ns after it falls, once the comparator's kick at its disable has died out; VPB from the whole base, so it settles within the hold; the loop's start and step in benches/base_loop.sp | rows code_match (five corners, nominal devices), bias_trimmed, trim_code and supply_step (five corners) | guarded: code_match 1 LSB, supply_step at most 1.35 %, bias_trimmed at most 2.41 % on 8 samples at five corners, trim_code 15 to 51, VPB within 2 mV 125 to 220 ns after EN (design notes, Calibration, attempt 3) |
| DR-32 SN's source link carries pads that SP's does not | every source sheet on the same TopMetal1/TopMetal2 stack; the gates and the sources each cross over in one drawing that maps onto itself under a 180 degree rotation about the core's centre, both links of a pair on the same two layers, each dropping one of them over the one crossing (a link cannot swap layers for half of a crossing that maps it onto itself: design notes, Layout, "Landing pads and the 180-degree crossover") | rows pn_coupling (<= 1 fF) and r_gate_pn (the two sides' gate wiring within 5 %, metal and vias from the pad) | guarded: pn_coupling 0.934 fF, r_gate_pn 3.24 % (GP 0.462, GN 0.474 ohm with contacts) |
| DR-33 the NF budget lost at XP and between the gate links and the source sheets | attempt 2 (gate links on every eighth stripe, layout/dr33_sheet_metal3.patch, not kept: r_gate 0.613 ohm) and attempt 3 (cascode row abutted to the pair row, kept: XP 139.8 to 129.7 fF) | row nf_budget; the drawn bench's wiring capacitance in the design notes | pending: 2.951 dB at tt after three attempts |
| DR-34 the wiring figures start where no lead can land and leave out the contacts | GP, GN, SP, SN, DP, DN and TAIL on landing pads at the core's edge (TopMetal1 or TopMetal2, nothing over them), labels over the whole pads; the drawn bench measures from the pad, counts the kit's contacts (15 and 17 ohm, read from its ITF) and the gate poly necks, with known-answer tests (via array, contacts, edge pad, TopMetal1 pad); a second gate contact on every finger head; make rx: the core's rc extraction at tt and ss_hot, the lumped wiring, and each net group's share, the model's wiring terms (gate, source, XP, VCG) within 0.02 dB of both | rows r_gate, r_source, rf_ports_on_pads; the model against make rx (design notes) | guarded: r_gate 0.474, r_source 0.245 ohm, 0 ports off a pad; make rx found the VSS drop under the tail (signoff/pending, trim_code_rc) |
| DR-35 the power-down fix and the wiring's NF cost rest on hand-edited run folders | VCG drawn in the core with its switches and 2.7 pF of MIM; the pd, cm and Re Zout,cm figures made by committed benches (pd, cm, benches/zout_cm.sp, benches/vcg_switch.sp) and named in the design notes; the lumped-wiring noise run and the rc extraction by make rx (committed) | rows pd_budget, pd_current, cm_kick, re_zin_cm, cm_rejection (five corners) | guarded |
| DR-36 the drain and TAIL wiring argued by their NF | the rows argued by DC drop and current a cut in signoff/lna_core.toml; drain sheets, TopMetal2 spines, tail plates and plane with via arrays; the drawn bench prints i_cut_max_ma | rows r_drain, r_tail; i_cut_max_ma printed (0.078 mA, a TopVia2 cut; 0.0045 mA the worst contact) | guarded: r_drain 0.449, r_tail 0.142 ohm from the pads, contacts counted |

