# esker-wake: design notes

Each design failure met while building the first cut, with its cause and its fix. Figures name the run
that made them (`signoff sim signoff/esker_wake.toml BENCH --corner tt`, schematic netlists).

## RF path

**Gain 11 dB with the architecture's Rsh of about 170 ohm.** Measured: with 0.8 nH load coils and
Rsh about 170 ohm differential the ac bench gave 11 dB at tt, against the budget's 18 dB from
Gm = 1/(omega0 Ls (1+k)) times Rsh/2; the budget's product leaves out the load coils' loss and the
follower's load, which were not split out further. Fix: Rsh about 600 ohm differential and load coils of
1.0 nH (k 0.7) with 2.3 pF of MIM a side; the ac bench gives 18.1 dB at tt. The budget's "Rsh about
170 ohm" and "load coils about 0.8 nH" are not what the first cut uses.

**Negative common-mode input resistance with a plain 40 pF tail bypass.** Cause: 40 pF in series with the
tail's wiring still left the common-mode degeneration capacitive near 3 GHz; the cm bench printed
Re Zin,cm = -24 ohm (DR-5's failure, smaller). Fix: the bypass is R-C damped, first about 23 ohm of rppd in
series with 40 pF of MIM; Re Zin,cm became positive over 0.5 to 10 GHz and the CM rejection rose from
23 to 34 dB. With the smaller DC blocks of the next note it fell again to -0.46 ohm at 0.5 GHz at ff_cold
(sign-off run of 24 December, row re_zin_cm); 60 pF with about 32 ohm gives at least 12.4 ohm at every
corner and 34 dB or more of CM rejection (cm bench, five corners, no mismatch).

**VBG too slow for the hold: the search started on a starved replica.** Cause: the DC blocks Cc were
5 pF a side, and the VBG branch charged both (10 pF) through Rb with about 10 uA; VBG was at 0.5 V when
the first trial bit was judged, the replica's tail sat in triode, and every bit was kept (code 63, wake
bench at tt). Fix: Cc 1.5 pF (Lg 9.2 nH re-tunes the input), a VBG branch of T/2 (about 37 uA), and a
reference branch of about 50 uA so that the ~6 pF of PMOS gates on VPB settle within the two cycles of
hold (DR-3). By their sizes the bias, DAC and VBG branches draw about 0.27 mA (reference 50, base 50,
DAC 51, VBG copy 75, VBG 37 uA; not measured one by one), over the architecture's 0.15 mA for
bias and DAC.

**The DAC ran out of range at ss_hot (trim error 6 to 8 %).** Cause: the VBG branch's current came from
the base, so the tail's Vds followed the base's spread s: 0.21 V at ss_hot, where the tail is near
triode; the core current compressed, the search reached code 63 and stopped 6 % short (sign-off run of
23 December, bias_trimmed at ss_hot). Fix: the VBG branch takes T/2 from the trimmed diode (one more
tail unit and a PMOS mirror) into half a pair unit over RG, so the tail Vds is (T/2) RG, about 0.30 to
0.31 V at tt, ss_hot and ff_hot; with the base re-centred the codes are 8 (ff) to 55 (ss) without
mismatch (ac bench at the five corners), and the 8 samples at ss_hot trim to 1.5 % or better (trim
bench at ss_hot).

**The tail sat at the edge of saturation at 85 C (DR-12).** Measured with the headroom bench
(`signoff sim signoff/esker_wake.toml headroom --corner C`, schematic netlists): with tail units of
10u/2u, vds - vdss of a tail unit M5 and of the replica's MR5 was +35 mV at tt and -8 mV at ss_hot,
and the VBG branch's PMOS MPG had +57 mV at ss_hot. Cause: a 10u/2u unit at 75 uA has vdss of about
0.31 V at ss_hot, against a tail Vds of (T/2) RG = 0.30 V. Fix: a lower Vdsat rather than a higher
Vds (the pair has no margin to give at ss_cold): tail units of 20u/1u, 4 fingers (same WL of 20 um2,
vdss 0.20 V at ss_hot), the same unit for the replica tail, the mirror's diode MD and the VBG copy MX;
MPX and MPG twice as wide. The least margin over the five corners was then 79 mV (MPG at ss_cold); the
tail has 130 mV or more. With the EN switch in MX's drain (below) and the core extracted, the least is
84.8 mV (the replica's cascode at ff_hot; row headroom in the CI run of 78cb1c0). The shorter tail units moved the calibrated codes (the diode's Vds is its
Vgs, 0.28 to 0.44 V over the corners, against the tail's 0.31 V, and gds is higher at 1 um): 5 at
ff_hot to 55 at ss_cold; Rb's length 43 -> 43.8 um re-centres them to 6 and 56 (headroom bench, which
prints the code).

**Negative common-mode input resistance below 0.5 GHz (DR-13).** Measured: with the tail bypass of
60 pF in series with about 32 ohm, Re Zin,cm was -27.5 ohm at 116 MHz at ff_cold (negative from 86 to
233 MHz), while the cm bench swept only from 0.5 GHz and printed 12.4 ohm or more. With the 20u/1u tail
units of DR-12 the same bypass gives -40.3 ohm at 102 MHz (negative from 76 to 224 MHz), and with a
lossless 3 uH CM termination at the pins the CM kick grows 3.8 times in 250 ns (cm bench from 10 MHz,
ff_cold, RDAMP set back to 32 ohm). Cause: below about 0.5 GHz the 60 pF outweighs its 32 ohm, so the CM
degeneration turns capacitive again and the pair adds -(omega_T/omega) X to the gate's real part (DR-5's
mechanism). There the gate bias (Rb and VBG, about 11 kohm in CM) shunts the gate, and the gate's own
impedance, Re Zg ~ 2R - 2 omega_T/(omega^2 C) over |Zg| ~ (1/Cgs + 2/C + 2 R omega_T)/omega, turns the
negative part into a conductance that does not fall with frequency; the damping R enters that
denominator through 2 R omega_T, so the sign turns sharply with R: with an ideal R and 54 pF (the MIM at
ff_cold) the edge is about 35 ohm, and the rppd's 29 ohm at ff_cold was under it. Fix: RDAMP about
64 ohm (58 to 71 over the corners), the 60 pF kept. `signoff sim signoff/esker_wake.toml cm s11 ac noise
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`: Re Zin,cm falls from 10.9 kohm or more at 10 MHz to its least
near 2.8 GHz, 8.3 ohm (ss_cold), and stays 26 ohm or more below 0.5 GHz; Re Zin,dm 78.3 ohm or more; CM
rejection 38.8 dB or more (was 34.2); kick_ratio 0.040 or less (ff_cold, the 3 uH termination; 0.0002
with the bench's 25 ohm); wake bench 0.70 us at tt and 0.81 us at ff_cold, DONE 1. More R lowers the
minimum near 3 GHz, where the tail's own capacitance makes the degeneration capacitive (7.6 ohm at 100
ohm, ff_cold). Below 10 MHz no other window: the DC blocks Cc leave Re Zin,cm at the gate bias's 10.9 kohm
or more down to 1 kHz, and the CM gain to the drains under 0.003. Both Re Zin rows now sweep 10 MHz to
10 GHz, and the cm bench's kick also runs with the 3 uH termination.

**NF 2.83 dB at tt, over the 2.8 dB budget.** Measured with the noise bench's split (DR-15) at tt:
F-1 = 0.92, of which the followers 0.20, the cascodes 0.19, the pair 0.14, Rsh 0.13, Lg 0.10, the load
coils 0.09, the mixer 0.04, induced gate noise 0.13 of it in all. Cause: the shunt and all behind it
(followers, mixer) are referred to the input through the gain that Rsh sets. Fix: Rsh about 710 ohm
(was 600): NF 2.70 dB at tt (followers 0.17, Rsh 0.11, mixer 0.03) and 3.43 dB worst (ff_hot, was
3.58); gain 16.9 to 18.8 dB (was 16.2 to 18.0), S11 -15.7 dB worst (was -15.8), CM rejection 38.8 dB or
more (same five-corner run as above). IIP3 is not measured yet (it comes with the model): the followers
now see 0.6 to 0.8 dB more swing.

**Power-down current over 2 uA at ff_hot after the wider tail.** Measured with the pd bench at ff_hot
(`signoff sim signoff/esker_wake.toml pd --corner ff_hot`): 2.28 uA with the 20u/1u tail units of
DR-12, against 1.55 uA with 10u/2u (the stretch row's limit is 2 uA at 85 C). Cause, read from each
device's current at the power-down operating point: the core's stack (cascode on, pair and tail off)
leaks 1.51 uA from VDDLNA against 0.92 uA before, since the stronger tail holds TAIL at 13 mV and the
pair's Vgs near zero; and the VBG copy MX, 20u/1u with VPX pulled to VDD, leaked 0.32 uA by itself.
Fix: an EN switch in MX's drain (16u/0.13u: a 4u switch dropped 146 mV at ss_cold and cost MX 5 % of
its current, moving the code by 2), and the followers' drain switches 32u/0.2u in place of 20u/0.13u
(a third of their leakage at the same on-resistance): 1.92 uA at ff_hot on the extracted core. The
core's stack is left as it is: cutting it would take the cascode gates off VDD in power-down.

## Calibration

**HALF added half an LSB in the wrong direction.** Cause: with the half-LSB unit on during the search and
off after it, the SAR keeps a bit while I(code + 1/2) < target, so it ends at floor(t - 1/2) and the
current left is one LSB low on average (-0.5 to -1.5 LSB). Fix: idac6 steers the half unit into IDAC when
HALF is low and dumps it during the search; the search judges I(code) and the result carries code + 1/2,
so the error is within +-1/2 LSB (round to nearest, as DR-2 intends). The architecture's "HALF adds 1/2
LSB while the search runs" is read as this.

**The comparator always answered "above target" after its first decision.** Cause: the SR latch hung
directly on the StrongARM's outputs; while both outputs fell in the common-mode phase the latch switched,
and its gates fed the switching back into the output nodes, so the StrongARM followed the latch's last
state (hysteresis beyond 30 mV). Fix: an inverter on each output, then a NOR latch.

**StrongARM kickback made a 4:1 offset.** Cause: Rrep (830 ohm) and Rref (3.3 kohm) differ by four, so
the same kickback charge moved IREF four times as far as REP. Fix: 2 pF MIM from each input to VDD, so
both look alike at the edges; the kick is then common-mode.

**Comparator offset 14 mV rms.** Cause: the first pair (8u/2u) ran at a large overdrive from a 4u
minimum-length tail, so it had little gain ahead of 2u/0.5u latch devices (4.2 mV sigma each). Fix: a
32u/1u pair on a starved 1u/1u tail and 8u/2u latch devices. The cmpoff bench (the comparator alone,
a slow ramp, 8 mismatch samples at tt) gives a sigma of 2.0 mV and a largest offset of 3.8 mV, still
over the 1.25 mV budget; it is the largest term of the trim error, which stays within 1.8 % at every
corner and sample (bias_trimmed).

**A metastable latch drew 38 uA in power-down.** Cause: the operating point left the SR latch at its
metastable point with both inputs held high, and a transient never leaves it; the pd bench measured its
crowbar current. Fix: EN low clears the latch (a third input of its NOR), so CMP is 0 in power-down.
The pd bench gives 0.09 uA at tt.

**sar_cal missed its reset when EN started low (DR-14).** Failing case: EN low from t = 0 and no CLK
edge before EN rises. In Icarus every register starts at x, and the EN-low clear of an
`always_ff @(posedge clk or negedge en)` block runs only on an edge of EN or a CLK edge with EN low;
the unknown state fell to `default: state <= S_DONE` and sar was never assigned: DONE = 1 with code x
from the second CLK edge on (`make rtl-reset` on the old sar_cal: unknown_outputs = 1223,
reset_failures = 273). With random initialisation and no CLK edge before EN, the Verilator bench
failed checks in 3 of 4 seeds (`make rtl-bench`, runs noclk4 to noclk7: 7, 7, 0 and 114). Cause: the
clear acted only on an edge in simulation, and the synchroniser's flops, unknown until clocked, gated
the outputs. Fix: the synchroniser is also built as master and slave latches, each cleared while EN is
low, so it is clear by level from t = 0; the release is the AND of the latches and the two flops (which
keep the release timing in silicon, where a tool may fold a latch's clear into its gate, as read_slang
does); until the release, and from any illegal state, the search registers return to the hold with
the code and trial pointer reset. Both benches give 0 with the fix, DONE still on the 10th CLK edge.

**The trimmed current follows VDD after DONE (DR-18).** The supply_step bench (`signoff sim
signoff/esker_wake.toml supply_step --corner tt --schematic --samples 0`) on the release's bias: code
27, the core current 2.401 mA before the ramp, 2.624 mA 2 us after a +60 mV ramp and 2.181 mA after a
-60 mV one: i_step_pct 9.29 %. Cause: the base current is (VDD - Vsg)/Rb of a PMOS diode over an rppd,
so it moves with VDD while the code holds. Fixed by the base current from IREF, attempt 2 (below).

**The base current from IREF, attempt 1 (not kept).** An OTA (NMOS pair 2u/8u, PMOS loads 32u/1u, a
1u/10u tail at Vgs = EN) holds a node X at V(IREF) across Rb, three of Rref's rppd units from VDD, so
the base is (2/3) IREF whatever VDD; a PMOS common-source second stage (40u/1u) feeds an NMOS diode
(20u/4u) whose copies sink the current of Rb from X (the pass device) and the VPB diode's current; a
0.6 pF MIM at the OTA's output is the dominant pole; idac6 re-set to I = u (175 + code + 1/2) with u
about 0.37 uA (LSB 0.5 % of T). On the schematic, with the nominal devices: i_step_pct 0.79 to 1.29 %
at five corners (codes 21 to 42 by the SAR search on op), no overshoot on a 1 % step of IREF, within 1 %
of its final value 140 to 175 ns after EN. Three failures ended it:
- The OTA first drove an NMOS pass gate directly; its output sits near VDD - 0.3 V, so the output
  device went into triode and X missed V(IREF) by 39 mV at ff_hot. Fix: the PMOS second stage, whose
  input range is referred to VDD like the OTA's output.
- The pd bench at ff_hot rose from 1.92 to 2.22 uA, over the locked 2 uA: the kit's long NMOS has a low
  threshold (20u/4u leaks 136 to 145 nA at Vgs = 0 and 1.26 V on its drain at ff_hot), and both the
  pass device and its copy sit under VDD in power-down. A pull-down of their gates alone did not help
  (the leakage came back through the diode). A source switch (4u/0.5u, gate EN) under the pass device
  and its copy gave 1.963 uA.
- With that switch the trim failed: 8 mismatch samples at tt and ss_cold (`signoff sim
  signoff/esker_wake.toml trim --corner tt,ss_cold --samples 8 --schematic`) gave trimmed errors of 4.2
  to 8.3 % (11 of 16 over 5 %) and codes 44 to 63, and the nominal wake transient ended at codes 31 to
  54 where the search on op gave 21 to 42. Read in the wake transient at tt (code 45, 2.561 mA): the
  core current swings from 2.537 to 2.408 to 2.551 mA between 0.4 and 0.6 us while VPB and VTAIL hold
  still, and X sits 8.4 mV above V(IREF) (the OTA's systematic offset, 3.4 % of the 250 mV across Rb);
  at the first trial the comparator kept bit 5 with REP 12.7 mV below IREF. The cause was not found
  then (the VBG branch's settling and the source switch were the suspects); it is the comparator's
  kick on IREF's node (below).

**Attempt 1's cause, confirmed: the OTA followed the StrongARM's kicks on IREF (DR-31).** The deck
benches/kick_confirm.sp (not a row; `signoff sim signoff/esker_wake.toml kick_confirm --corner tt
--samples 0 --at way=0,1`) rebuilds attempt 1's bias_mirror from the paragraph above (bias_mirror_a1,
a subcircuit of the deck, with the release's idac6 and cal_comparator) and runs the wake transient at tt
with nominal devices, the OTA's reference REFIN either on the IREF pin (way 0, attempt 1 as built) or on
an unkicked copy of V(IREF) (way 1: a second Rref of two rppd units from VDD with the comparator's 2 pF
MIM, carrying an ideal copy of the 75 uA, gated with EN). The search on op gives code 40 (2.411 mA) in
both. Way 0: both wake-ups end at code 47 and 2.588 mA (+7.8 %); 1 ns before each CLK fall V(REP) -
V(IREF) reads +21.7, -1.8, +16.5, +7.4, +2.3, -0.4 mV for bits 5 to 0, so the search balanced the
replica against a base lowered by the kicks' mean (X follows IREF's node, which sits higher on average
while the comparator clocks), and the base came back up after DONE. Way 1: both wake-ups end at code 40
and 2.411 mA, the search on op's code and current. The deck runs one transient a run: a second transient
after `reset` in the same deck ran from a wrong state (untrimmed current 1.44 mA against 2.22 mA, the
SAR's decisions against the sign of V(REP) - V(IREF)), with `alterparam` and with `alter` alike, so the
way is a parameter of the run.

**The base current from IREF, attempt 2: the OTA servo with a sampled reference (kept).** bias_mirror
keeps attempt 1's servo (base = (2/3) IREF over three of Rref's rppd units; OTA 2u/8u pair, 32u/1u
loads, 1u/10u tail at EN, 0.6 pF at its output; PMOS 40u/1u second stage into a 20u/4u diode whose
copies sink Rb's current at X and the VPB diode's current) and gives the OTA a reference that the
comparator cannot kick: V(IREF) sampled on a 2 pF MIM (CH, referred to VDD as IREF's node is) through a
1u/0.13u PMOS whose gate is CMP_EN. Of the three ways DR-31 names, sampling is the one that fits: the
switch is closed in the hold (the comparator sits reset, IREF's node is clean), open during the search
(CMP_EN high, the only time the StrongARM clocks), closed again after DONE and in power-down, so the base
tracks VDD and IREF in use (the supply step) and holds still while the SAR decides. A filter far below
10 MHz could not follow the 250 mV step of IREF's node at EN within the hold (it needs a time constant
under about 40 ns), and a second rppd string needs a copy of IREF, whose mirror adds a Vsg to the
comparator's node or its mismatch to the trim (DR-28). The comparator's reference node stays VDD - IREF
Rref: only an OTA gate and the switch hang on it. bias_mirror gains the ports IREF and CMP_EN (the
architecture's row allows IREF; CMP_EN is sar_cal's, already at the top); spice/esker_wake.sp and the
model's bias and core decks (which give it Rref and 75 uA, CMP_EN low) follow. The DAC's range and LSB:
the VPB sink MNV is half of the pass device (10u/4u), so idac6's unit is base/250 and its LSB (2 units)
base/125, 0.52 % of T (the release's was 1.15 %); the base copy is 356 units, I = LSB (178 + code + 1/2).
Figures (extracted core, the other blocks schematic; benches at five corners, nominal devices unless
samples are named; on the bias change alone, commit 172e55e, before the redrawn core and VCG joined it;
the joined design's figures are in the README's table and in "The trim on the merged design" below):
- supply_step (`signoff sim signoff/esker_wake.toml supply_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  -j 1`): i_step_pct 1.056 % at tt (up 0.87 %, down 1.06 %: 2.409 mA to 2.430 and 2.384 mA), 1.122 % at
  ss_cold, 1.280 % at ss_hot, 0.875 % at ff_cold, 0.820 % at ff_hot, against 2 % (the release: 9.29 % at tt,
  11.54 % at ss_cold).
- code_match, the new row (`signoff sim signoff/esker_wake.toml code_match --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`): code_match_lsb 1, 1, 0, 1, 1 at tt, ss_cold, ss_hot, ff_cold, ff_hot (search on op 27, 40,
  34, 23, 19; the transient's worse wake-up 28, 41, 34, 24, 20), against 1. The transient's code sits at or one above the
  search on op's; the search on op compares V(REP) with V(IREF) ideally, the transient through the
  StrongARM, and the switch's charge at opening raises REFH, and so lowers the base, during the search
  (next figure).
- The base between the search and use (the same runs, base_shift_pct: |mean of MNP's current over the
  search / its value 1 us after DONE - 1|): 0.134, 0.099, 0.096, 0.180, 0.165 % at tt, ss_cold, ss_hot, ff_cold, ff_hot
  (at tt 48.340 uA during the search, 48.405 uA after), all from that charge; the trimmed current follows
  the base one to one (the DAC's units hang on VPB too), so this is its share of the trim error, against
  the architecture's trim budget (worst 3.2 % at tt, sigma 0.8 %). The sampled copy's sigma in the trim
  split: kT/C of the 2 pF hold, 45 uV rms against the 248 mV across Rb, 0.02 %; the spread of the
  switch's charge (its Vth mismatch, about 11 mV on 0.13 um2 of channel) moves REFH by well under 0.01 mV;
  the OTA's offset and Rb's mismatch against Rref are the same during the search and after it, so they
  move the code and the untrimmed spread only, not the trimmed error.
- bias_trimmed and trim_code, 8 mismatch samples (`signoff sim signoff/esker_wake.toml trim --corner C
  --samples 8 -j 1`, C = ss_cold, ff_hot, tt): trimmed error 0.13 to 0.75 % at ss_cold, 0.46 to
  2.36 % at ff_hot, 0.22 to 2.61 % at tt (worst 2.61 % at tt sample 5; limit 5 %); codes 35 to 56 at
  ss_cold, 17 to 32 at ff_hot, 25 to 38 at tt, inside the row's 6..57 (56 at ss_cold sample 1 is the
  nearest an end); untrimmed 1.97 to 10.37 % at ss_cold, 1.23 to 7.02 % at ff_hot, 1.58 to 3.59 % at tt
  (the release: up to 41.6 % at ff_cold). The samples' draws are not the release's: the netlist gained
  devices, so the fixed seeds give every device another draw. Four of the eight samples at tt end at
  code 32 with 1.5 to 2.6 %: see the failure on VPB's start below.
- wake (`signoff sim signoff/esker_wake.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`):
  t_settle_us 1.092, 1.072, 0.619, 1.083, 1.105 at tt, ss_cold, ss_hot, ff_cold, ff_hot (limit 2; the
  release 0.70 at tt, 0.81 worst: the dip at DONE below), DONE in both wake-ups at five corners, EN to DONE
  0.995 us, codes 28, 41, 34, 24, 20.
- The model (`signoff sim signoff/esker_wake.toml model --corner tt --samples 0`, its decks giving
  bias_mirror Rref and 75 uA): gain_err_db 0.0074, iip3_dbm -4.887 at tt.
- The servo's loop (benches/base_loop.sp, `signoff sim signoff/esker_wake.toml base_loop --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`; bias_mirror and idac6 at the reset code, Rref with the
  comparator's MIM, EN and 75 uA at 0.1 us, IREF +1 % at 3 us): the base 48.41, 48.82, 47.71, 48.76, 47.90 uA at tt, ss_cold, ss_hot, ff_cold,
  ff_hot; the 1 % step moves it 1.030, 1.018, 1.069, 1.007, 1.035 %, with no overshoot (0 to 0.002 % of the
  change), within 10 % of the change 64.5, 73.1, 105.5, 40.2, 64.0 ns after the step; from EN, within 1 %
  after 85, 116, 183, 80, 97 ns, overshooting by 0.83, 1.26, 0.00, 14.7, 0.27 % (ff_cold: the second stage's
  slew at start, gone in 80 ns; the step's answer shows no ringing).
- Power-down (`signoff sim signoff/esker_wake.toml pd --corner ff_hot`): i_pd_ua 1.921 (the release's
  run 1.922; limit 2, pd_budget 1 still missed).
- Headroom and gain at tt (`signoff sim signoff/esker_wake.toml headroom ac --corner tt --samples 0`):
  sat_margin_min_mv 148.2 (rep_tail; the release 151.6), the servo's devices 455.5 (MNV), 557.6 (MCS),
  699.6 (MNP), the VBG copy 408.3 (440.5 with MXS 16u); gain_db 18.70 (18.71), code 27, 2.397 mA.
Failures met on the way, each with cause and fix:
- The pd bench at ff_hot rose from 1.922 to 1.968 uA (`signoff sim signoff/esker_wake.toml pd --corner
  ff_hot`) with attempt 1's 4u/0.5u source switches under MNP and MNV. Cause: the servo's stacks, the
  wider base copy and the second stage add leakage, and the kit's NMOS leaks less per um at minimum
  length than at 0.5u, so the 0.5u switches were the wrong choice. Fix: 1u/0.13u and 0.5u/0.13u switches
  (about the same on-resistance), and MX's drain switch MXS 8u/0.13u in place of 16u (half the width, so
  about twice the 16u's 35 mV at T at ss_cold; headroom below): the same command gives 1.921 uA.
- The first cut of the base copy (345 units) put the codes at 33 (tt), 39 (ss_hot) and 45 (ss_cold)
  on the search on op, and 32 to 44 over 8 samples at tt (the mismatch draws 1 and 4 sit 9 to 11 codes
  above the nominal one). Fix: 356 units, 5.5 codes lower.
- VPB starts late (fixed by attempt 3, below). The wake bench's own trace (wake.dat of `signoff sim
  signoff/esker_wake.toml wake --corner tt`, first wake-up) reads the core current at 0.000 mA 200 ns
  after EN, 1.673 mA at 250 ns, 2.437 mA at 280 ns, 2.448 mA at 350 ns and 2.450 mA at 400 ns (code 32,
  HALF from 305 ns). Cause: VPB settles late. The base_loop bench (command above, now also printing
  vpb_settle_ns) puts VPB within 2 mV of its final value 301, 282, 369, 245, 313 ns after EN at tt,
  ss_cold, ss_hot, ff_cold, ff_hot, where the base is within 1 % after 80 to 183 ns: MNV sinks base/2 (24 uA) from VDD into about 10 pF of PMOS gates on VPB
  (MP0's 125, MPB's 356 and idac6's 127 units of 0.6u x 4u), a slew of about 0.2 us; the release sank
  53 uA into 377 units. In the EN phase that leaves the least time (EN 5 ns before CLK rises, first
  decision 355 ns after EN) the MSB is decided on a current still short of its final value, so the SAR
  keeps bit 5 and ends at code 32 above target: four of the eight samples at tt (trim bench) end at 32 with
  1.5 to 2.6 %, e.g. sample 3: wake-up 1 code 32 and 2.437 mA, wake-up 2 code 29 and 2.400 mA. Proposed
  fix: VPB from the whole base (MNV as MNP) with idac6's LSB one unit (bit 0 one unit, bits 5..1 32..2,
  the half-LSB a 0.6u/8u unit) and the base copy 178 units, which keeps the LSB at base/125 and puts
  about 370 units on VPB at 48 uA, as the release.
- A dip at DONE, from the switch closing on IREF's node just kicked by the comparator as CMP_EN falls
  (traced and fixed by attempt 3, below): the same trace reads the core current at 2.334 mA (-3.1 %) 5 ns after DONE, back within 3 % by 1.09 us
  after EN, which is now t_settle at tt (0.70 us in the release). Still within the 2 us and the
  architecture's 1.2 us at tt; closing the switch a clock later (a later edge of CMP_EN's fall, which is
  sar_cal's) or behind a small RC would remove it (not done).
- The kick_confirm deck's second transient (above) ran from a wrong state after `reset`; each bench that
  needs the search on op and the transient (code_match, kick_confirm) runs the search first and one
  transient after it.

**The trim on the merged design, in the sign-off run (bias_trimmed 4.04 %, limit 5 %).** The CI run of
.ci/run on a fresh clone of commit 21cf0a6 (`signoff run signoff/esker_wake.toml`, the core redrawn with
VCG and the base from IREF together; the README's table names it): bias_trimmed 0.016 to 3.16 % at tt
and 4.04 % at worst (ff_hot sample 7), against the release's 1.46 %; trim_code 24 to 39 at tt and 56 at
worst (ss_cold sample 4, row 6..57). Mismatch sample 7 is the worst at every corner (3.03 to 4.04 %), and
in each of its runs both wake-ups end at the same code and current (ff_hot: code 18, 2.497 mA in both EN
phases; `grep` of ifin1, ifin2 and code in build/signoff/esker_wake/spec/trim/*_sample_7/run.log), so it
is a static error of that draw (comparator offset, Rrep against Rref, replica against core), not VPB's
late start, which moves one EN phase. The draws are not the release's (the netlist gained devices, so the
fixed seeds give every device another draw), so the two worst figures do not compare sample by sample;
make mc's 64 samples at tt and ss_cold (docs/mc.md, `make mc` on the design of commit 21cf0a6) are the larger set: worst 3.69 % at tt (sample 16, code 32) and 2.43 % at ss_cold, sigma 0.77 and 0.52 %, codes 20 to 40 and 32 to 56, against the release's worst 2.90 %. Not traced further in this issue.
bias_untrimmed, read at the end of the hold, is 25 to 52 % at ss_hot (1.1 to 7.0 % at tt): at ss_hot VPB
is within 2 mV of its final value only 369 ns after EN (base_loop bench, above), after the hold ends, so
that figure measures VPB's late start, not the base's spread; attempt 3 (next) removes it.

**The base current from IREF, attempt 3: VPB from the whole base, the sample closed after the
comparator's kick (kept).** Two changes to attempt 2, both in bias_mirror and idac6, the servo as it was:
- VPB from the whole base. MNV is MNP's size (20u/4u, its source switch MSV 1u/0.13u as MSP), so the VPB
  diode (125 units of 0.6u/4u) carries the base, about 48 uA, where it carried half; idac6's unit is then
  base/125, one LSB: bits 5 to 0 are 32 to 1 units, the half-LSB a 0.6u/8u device (half a unit's
  current), and the base copy MPB 178 units, so I = LSB (178 + code + 1/2) as before. About 370 units hang
  on VPB (diode, copy, DAC; attempt 2 put 608 units on half the current), as the release's 377 on 53 uA.
- The sample closed about 60 ns after DONE. The cause of attempt 2's dip was first read in an
  uncommitted copy of the wake bench's run deck with V(IREF), REFH and X written out: as CMP_EN falls at
  DONE the comparator's disable kicks IREF's node, MSW closing on the same edge passed part of the kick
  to REFH, X followed, and the base and the core current dipped (attempt 2's dip itself: the wake
  bench's own trace above, -3.1 %); that deck's figures are not given here, as no committed file remakes
  them. Now MSW's gate is SWG, CMP_EN through two inverters whose first is starved (MDP, PMOS 0.5u/8u,
  about 1 uA into CD, a 12 x 12 um MIM, 0.22 pF; MDN 1u/0.13u discharges it within a few ns): the switch
  still opens as CMP_EN rises, before the comparator's first clock, and closes after the kick has died
  out. The committed deck benches/done_close.sp (no row; `signoff sim signoff/esker_wake.toml done_close
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, on the design of c71edc1) gives
  at tt, ss_cold, ss_hot, ff_cold, ff_hot: the kick on IREF's node 94.3, 65.3, 68.4, 128.0, 130.0 mV;
  SWG falls 67.9, 76.9, 101.8, 45.1, 58.5 ns after DONE, when V(IREF) is within 0.08 mV of its final
  value; REFH moves at most 0.40, 0.32, 0.31, 0.49, 0.45 mV after DONE (the switch's charge at opening,
  given back) and the core current at most 0.20, 0.23, 0.47, 0.20, 0.52 % from its value 0.5 us after
  DONE.
Figures (extracted core, the other blocks schematic, nominal devices unless samples are named; on the
commit that brings this paragraph):
- wake (`signoff sim signoff/esker_wake.toml wake code_match supply_step base_loop headroom --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8`): t_settle_us 0.614, 0.600, 0.696, 0.601, 0.596 at
  tt, ss_cold, ss_hot, ff_cold, ff_hot (attempt 2: 1.09 at tt; the release 0.70 to 0.81), the first
  wake-up's 0.51 to 0.61; DONE in both wake-ups, 0.995 us after EN; codes 28, 38, 33, 24, 21.
- supply_step (same command): i_step_pct 1.110, 1.174, 1.354, 0.907, 0.864 % (limit 2).
- code_match (same command): code_match_lsb 1 at five corners (search on op 27, 37, 32, 23, 20; the
  transient one above); the base 48.339 uA over the search against 48.405 uA 1 us after DONE at tt
  (0.136 %), 0.10 to 0.18 % at the other corners, the switch's charge at opening as in attempt 2.
- base_loop (same command): the base 48.41, 48.82, 47.71, 48.76, 47.90 uA; the 1 % step of IREF moves it
  1.030, 1.018, 1.069, 1.007, 1.035 % with no overshoot (0 to 0.004 % of the change), within 10 % of the
  change after 63.7, 72.6, 104.8, 39.2, 63.2 ns; from EN the base is within 1 % after 110, 117, 175, 84,
  118 ns, overshooting 3.4, 4.8, 0.0, 20.1, 1.6 % (ff_cold: the second stage's slew at start, as in attempt
  2's 14.7 %; MNV's gate doubles ND's load), and VPB within 2 mV after 163, 155, 220, 125, 168 ns (attempt
  2: 301, 282, 369, 245, 313 ns).
- headroom (same command): sat_margin_min_mv 85.0 at ff_hot (attempt 2's sign-off run: 85.6).
- trim, 8 mismatch samples at five corners (`signoff sim signoff/esker_wake.toml trim --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8 -j 6`): bias_trimmed at worst 2.087, 1.729, 1.573, 2.357,
  2.406 % at tt, ss_cold, ss_hot, ff_cold, ff_hot, each at sample 7 (attempt 2's sign-off run: 4.04 % at
  ff_hot sample 7); trim_code 22 to 38, 32 to 51, 27 to 43, 18 to 35, 15 to 30 (row 6..57);
  bias_untrimmed 1.1 to 8.0 % at tt and 12.1 % at worst (ff_hot sample 7), where attempt 2 read 25 to 52 %
  at ss_hot before VPB had settled.
- make mc (docs/mc.md, `make mc` on commit 94cea0c, 64 samples at tt and ss_cold): worst trimmed error
  2.531 % at tt and 1.997 % at ss_cold, sigma 0.60 and 0.48 %, codes 19 to 38 and 28 to 51 (attempt 2:
  3.69 and 2.43 %, codes 20 to 56; the release 2.90 %).
- pd and power (`signoff sim signoff/esker_wake.toml pd power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0 -j 2`): i_pd_ua 0.743 at ff_hot, 0.053 to 0.075 at the other corners (pd_budget 1 uA);
  p_active_mw 5.225 at tt, 5.783 at ff_hot. The delay's inverter leaks with the rest, within these figures.

## Power-down

**Where the 1.92 uA at ff_hot goes (DR-24).** The pd bench's deck at ff_hot (`signoff sim
signoff/esker_wake.toml pd --corner ff_hot`, the release's extracted core) rerun with a 0 V source in
each block's VDD pin: VDDLNA 1.508 uA, cal_comparator 0.301 uA, bias_mirror 0.052 uA, each sf_buffer
0.024 uA, idac6 0.011 uA, the core's own VDD pin 0.002 uA. VDDLNA's current runs through the cascodes
(gates at VDD), the pair (gates pulled to 0 V) and the tail (VTAIL pulled to 0 V): TAIL settles at 13
mV, where a tail finger (5u/1u) carries 11.6 nA (PSP's ids), 1.5 uA over the 128 core fingers; the
pair, at min. length with VDD on its drains, leaks that much at Vgs = -13 mV. The comparator's share is
the replica's stack fed through Rrep.

**Cascode gates off in power-down: 0.747 uA at ff_hot, drawn (DR-24, DR-35).** The cascodes' (M3, M4)
and the replica cascode's (MR3) gates sit on an internal node VCG: MS1 (PMOS 20u/0.13u, 8 fingers of
2.5u, gate ENB) ties it to VDD while EN is high, MS2 (NMOS 1u/0.13u, gate ENB) to VSS while EN is low,
and CVCG (two of the kit's cmim, 30 x 30 um, 2.7 pF) decouples it to VSS; the core's ports are unchanged.
In power-down the stack from VDDLNA is three devices off (cascode, pair, tail), and so is the replica's
stack that Rrep feeds in the comparator. Figures on the extracted core (every bench of the sign-off
simulates it) of this change alone (commit bdb1e6e), before the drain, TAIL and crossover redraw and the
base from IREF joined it; the joined design's figures are in the README's table (pd 0.746 uA at ff_hot):

- pd bench: 0.747 uA at ff_hot (row pd_budget, at most 1 uA; the release's core 1.922 uA) and 0.069 uA
  at tt (0.093): `signoff sim signoff/esker_wake.toml pd --corner ff_hot`, then `--corner tt`. With
  the logic's 0.108 uA (below) beside it, 0.855 uA.
- MS1's size (`signoff sim signoff/esker_wake.toml vcg_switch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0`, the switches alone as drawn): on-resistance 99.7 ohm at tt, 114 at ss_cold, 131 at
  ss_hot, 69.8 at ff_cold, 79.7 at ff_hot. It is the cascodes' gate resistance for the common mode where
  the MIM's reactance is larger (below about 0.45 GHz at ss_hot); a resistive gate over a capacitive
  source (XP) and an inductive drain is an oscillator's structure, which the CM rows and Re Zout,cm below
  check (DR-35). No
  DC flows through MS1 with EN high but MS2's leakage (0.030 nA at ss_hot), so VCG sits at VDD at
  ss_hot too. Its price is its own off leakage in power-down, which MS2 sinks: 69.6 nA at ff_hot (0.79
  nA at tt), a tenth of the pd figure; a larger MS1 would lower the CM gate resistance and raise that
  leakage in proportion. MS2 leaks 1.8 nA at ff_hot.
- CM at five corners (`signoff sim signoff/esker_wake.toml cm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0 -j 2`): cm_rejection at least 37.89 dB (ss_cold; 40.34 at tt), re_zin_cm at least 6.93
  ohm (ss_cold; 8.46 at tt), cm_kick at most 0.049 (ff_cold; 0.015 to 0.031 elsewhere); the release's
  core gave 37.93 dB, 6.42 ohm and 0.045. The kick's late ringing stays 20 to 65 times below its early
  swing at every corner.
- Re Zout,cm at DP/DN (`signoff sim signoff/esker_wake.toml zout_cm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0 -j 2`; benches/zout_cm.sp, a bench with no row): positive at every frequency and corner.
  0.754 ohm from 10 MHz to about 0.3 GHz (the load transformer's CM path to VDDLNA), 1.07 to 1.16 ohm at
  2.44 GHz, a peak of 34.7 to 41.6 ohm at the transformer's CM resonance (5.5 to 6.0 GHz), then falling to
  its least at the sweep's top edge, 10 GHz: 0.20 ohm at ss_cold, 0.21 ss_hot, 0.25 tt, 0.32 ff_cold,
  0.34 ff_hot (still falling there; the sweep stops where Re Zin's does).
- Gain, NF and S11 at tt (`signoff sim signoff/esker_wake.toml ac noise s11 --corner tt --samples 0`):
  18.71 dB, 2.991 dB and -15.62 dB, the release's figures to their last digit (VCG is a virtual ground
  for the differential signal: the two cascodes' gate currents cancel in it). Wake-up at tt (`signoff
  sim signoff/esker_wake.toml wake --corner tt --samples 0`): t_settle 0.6985 us, as before, DONE 1.
- Drawn (layout/lna_core.tcl, vcg_block): the switches at the left end of channel B under the ENB line,
  the VCG line (metal3, the former VDD line) joining both halves' cascode gate buses, a new VDD line
  beside it to the EN inverter and the port, and the MIMs above the top ring, fed from half A's bus up
  the centre line in metal4 (38 via4 cuts into the joined bottom plates). `signoff run signoff/lna_core.toml -j 2`: DRC clean, LVS 99 devices and 13 ports
  matched, tie_distance 7.35 um, DP-VCG 16.31 fF against DN-VCG 16.15 fF (pn_coupling 1.907 fF, still
  SN-VSS as before), replica_ratio at most 1.29 % (ff_cold sample 8; 0.61 % in the release: the new devices, which carry
  mismatch in the kit's models, shift the seeded draws; without mismatch it is 1e-8 % at ff_cold, `signoff
  sim signoff/lna_core.toml core --corner ff_cold --samples 0`), the planted fault
  tie_stripe_dropped caught (18.8 um). The core grows from 64.3 x 98.8 to 64.3 x 130.5 um: 2.7 pF of
  MIM at 1.5 fF/um2 does not fit between the RF buses.

**The logic's leakage.** The flow bench's report_power on the routed sar_cal: 0.116 uW from the slow
Liberty (1.08 V, 125 C), 0.108 uA at 1.08 V; 0.027 uW from the typical one (1.20 V, 25 C). The kit has
no fast hot Liberty of its standard cells, so the figure beside the pd bench's is the slow one at 125 C
(`make flow`).

## Benches

**The SAR search on `op` lost its state.** Cause: every `op` makes a new plot, and vectors made with `let`
live in the plot where they were made. Fix: the search keeps its code and weight in shell variables
(`set`), read back with `$&`.

**`if v(rep) > v(iref)` wrote a file.** Cause: in an ngspice .control block `>` and `<` redirect output.
Fix: `gt` and `lt`.

**A vector named like a node hid the node.** Cause: after `let done = ...`, `v(done)` in `wrdata` read the
vector, a constant 1. Fix: wrdata runs before the figure's vector is made.

**d_cosim library name.** Cause: `ngspice vlnggen` names its library after the .sv file's module and
reorders ports. Fix: the wrapper sar_cal_cosim has one input vector and one output vector, built from a
file of the same name.

**A second transient in one deck started from a wrong operating point.** In the cm bench, a `tran`
(or `op`) run after an earlier `tran` converged to TAIL at -0.95 V and the pair's sources at 10 V,
whatever was altered in between; the first transient's operating point was right. Cause not found.
Fix: `reset` before the second transient, which also undoes every `alter`, so the bench sets the
searched code again and checks the core current against the search's (within 1e-4) before the kick runs;
without that match it prints no kick_ratio.

**The noise bench said the models omit induced gate noise (DR-15).** Cause: the specification's sentence
holds for other kits; the kit's PSP models set swigate = 1, and `.noise` prints each device's _igig term.
Fix: the bench says so, adds no estimate on top, and prints the split of F-1 by block and the induced
gate noise's share (13 to 15 % of F-1 over the five corners; 23 to 28 % of the pair's own share).

**The wake plot cut off the untrimmed current at the ff corners.** Cause: benches/plot_wake.py fixed its
axis at 3.2 mA (or 1.3 times the final current), while the core current before trim reaches 3.35 mA
and peaks at 3.61 mA at ff_cold (wake bench, `signoff sim signoff/esker_wake.toml ac noise wake
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`). Fix: the axis also covers 1.05 times the
largest current in each panel; at tt and ss_cold the plot is byte for byte as before.

**A fourth planted fault took CI to 37 minutes.** Cause: signoff runs the faults side by side and gives
each a share of the cores (`-j 2` with three faults, `-j 4` with two), so the fault on the trim bench's
eight mismatch samples (cmp_inputs_swapped) ran in four waves of 170 s; with the model bench at five
corners the spec took 1453 s and the faults 721 s (`make test` in the work tree at commit f521143 and the
next two, 37 min 3 s). The trim transient was the bulk of the CPU time. Fix: the trim bench runs its
transient with a 2 ns step and reltol 1e-3 (the wake and power benches keep 0.5 ns and 1e-4): at tt, mismatch
sample 1, the figures are the same (ibias_err_pct 1.816125, code 28) and one run takes 75 s instead of
199 s (ngspice alone on one core); `signoff sim signoff/esker_wake.toml trim --corner tt` gave the CI run's
eight values again (0.1569 to 1.816 %, codes 25 to 28). The CI run on a fresh clone of commit 8518ff1
then took 19 min 1 s (spec 815 s, faults 250 s), and its trim rows equal the earlier CI run's (worst
2.742 % at ss_cold sample 1, codes 4 to 59).

**make typ ended in "Error 1" and took 2 min 15 s warm (DR-35's issue, section 3).** On a fresh clone of
commit 6ba30b8 `make typ` printed make's error and the log's last lines instead of its four figures,
since the row nf_budget misses and signoff sim then exits 1; the power bench's two-wake-up transient
(5.5 us with a 0.5 ns step) was the long pole. Fixes: make typ prints gain_db, nf_db, s11_max_db and
p_active_mw from the log (benches/figures.py) whatever the rows say, then names each row that missed, and
fails only on a missing figure or an exit with no missed row; the power bench runs the first wake-up
alone to 0.4 us after DONE, with a 2 ns step and reltol 1e-3 (its figure is a current averaged over
0.3 us after DONE, when the core is static). `signoff sim signoff/esker_wake.toml power --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` with the old deck and with the new one, on the design with
attempt 3's bias: p_active_mw 5.22511 and 5.22521 at tt, 4.70080 and 4.70097 at ss_cold, 4.79326 and
4.79328 at ss_hot, 5.66101 and 5.66109 at ff_cold, 5.78279 and 5.78294 at ff_hot (at most 0.003 %
apart); the deck alone on one core 37 s against 81 s. `make typ`, warm, on a quiet machine (load 0.2 to
2.7): 45 s and 36 s (it was 1 min 45 s with the one-wake-up deck at a 0.5 ns step).

## Tools

**rppd prints "V(i1,c) voltage is greater than specified by vmax" at the ff corners (DR-16).** Read in
the kit's r3_cmc source (libs.tech/verilog-a/r3_cmc/r3_cmc.va): the warning fires when the voltage of
a resistor's end against its control (body) node exceeds the parameter vmax, whose default is
9.9e9 V; the kit's rppd model sets no vmax. So it can only fire on a trial point of Newton's method
far from any solution. In the run `signoff sim signoff/esker_wake.toml pd ac cm power --corner
ff_cold,ff_hot` (and the trim bench at ff_hot, 8 samples) one log has it, the ac bench at ff_hot: two
lines on Rref (the comparator's reference resistor, fed by IREF's 75 uA source), printed in the first
operating-point iterations, before "Starting dynamic gmin stepping"; the converged point and every later
analysis print none. The design review saw it also on the mirror's Rt and Rb in other logs, which were
not read here. It bears on no figure that converged.

**A plot of the datasheet came out at 111 kB.** Cause: matplotlib writes full-colour PNGs, and the
frequency plot's antialiased curves of five corners in three panels took 111 kB at 800 x 500 px, over
the 100 kB a committed plot may have. Fix: docs/datasheet.py rewrites each plot as a 256-colour PNG
(Pillow, which matplotlib already needs): 23 to 39 kB each; the generator stops on a plot over 100 kB.

**`make -n datasheet` started the whole sign-off.** Cause: the first docs/docs.mk ran `$(MAKE) -s inputs`
and then `signoff run` in one recipe line when the run had no report.json; make runs every recipe line
that holds `$(MAKE)` even under -n, so the dry run started `signoff run` (stopped after 3 minutes). Fix:
the sign-off runs are prerequisites (datasheet-signoff, datasheet-core-signoff), chosen when make reads
docs.mk, and no recipe calls make; `make -n datasheet` now only prints.

## Layout

Figures from `signoff extract signoff/lna_core.toml lna_core` (build/extracted/lna_core.spice) and
`signoff sim signoff/lna_core.toml core --corner tt`, unless another run is named.

**LVS: 19 devices against 13 once parallel ones merge.** Cause: the two halves of the common-centroid
quad each joined their pair drains to their cascode sources locally (channel A, channel C), but
nothing joined half A's XP, XN and RX to half B's, so each of those nets came out twice. Fix: three
0.3 um links (metal5 down over the pair segments, metal4 across); the halves carry equal currents, so
the links carry almost none.

**LVS: RX shorted to XP.** Cause: XP's metal4 link across half B's channel C ran under the RX link's
landing stack, whose metal4 pad touched it. Fix: XP's metal4 runs over half B's far gate bar instead,
clear of the landing.

**DRC M1.d on the pull-downs and the inverter.** Cause: with topc and botc, the kit's generator gives a
1 um (or 0.5 um) single-finger device two gate contacts whose metal1 pads are 0.26 x 0.16 um
(0.042 um2); the one left unconnected is under the 0.09 um2 minimum. Fix: each unused pad is grown
to 0.26 x 0.39 um.

**DRC M3.b and V2.b at two landings.** Cause: the RX landing sat 10 nm off its track (0.20 um from a
drain riser), and the RT spine's via2 sat 0.07 um from the replica-tail riser's via2. Fix: RX lands on
the track; the RT spine lands by via3 on the riser's own metal3.

**Gate-to-XP coupling of 26 fF a side.** Cause: each gate link (metal3) ran at minimum space beside two
drain risers over 2 um; the extraction gave GP to XP 26.4 fF, Miller-multiplied at the input (Cin at
GP 512 fF against 446 fF on the schematic). Fix: one gate link, one source riser and one drain riser a
unit, the risers sharing the k = 2 mod 4 track (source below its strap, drain above its strap) and the
odd tracks empty, so no gate link has a neighbour; the cascodes likewise. GP to XP fell to 15.6 fF and
Cin to 499 fF.

**The input capacitance rises by 53 fF once extracted.** 446 fF on the schematic,
499 fF extracted at tt (490 at ss_hot, 516 at ff_cold): GP's wiring is 58.6 fF, of which about 40 fF
lies in the devices' own drawing in the kit's Magic extraction (poly to the contact stripes, the poly
heads of the double gate contacts, the straps over the fingers). With Lg 9.2 nH and Cc
1.5 pF, tuned on the schematic, the match moved to 2.35 GHz and S11 at tt rose from -21 to -14 or -15 dB in
the band (`signoff sim signoff/esker_wake.toml s11 --corner tt`, extracted core). Fix: Lg 8.5 nH,
S11 -18.1 dB at tt and -13.9 dB at worst (ff_hot) on the extracted core (`signoff sim
signoff/esker_wake.toml ac noise s11 cm headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`).

**A supply strap over one gate bus adds only about 2 fF.** Cause: metal5 over metal4 is 67 aF/um2 here,
and a gate bus is 0.8 um wide; a first limit of 2 fF on |Cin(GP) - Cin(GN)| would have let a 3.3 um
strap over GP's bus pass (2.0 fF). Fix: the drawn sides differ by 0.16 to 0.23 fF (the crossover of
GP and GN), so the row's limit is 1 fF, and the planted strap fails it at all three corners.

**Magic loaded a stale cell.** Cause: `load NAME -force` reads NAME.mag when one exists, and a saved
.mag references generated device cells that were never saved; `gds write` then stopped with an I/O
error and left an empty GDS. Fix: the script writes the GDS only, never a .mag.

**LVS: the VCG MIMs' top plates floated.** Cause: the VSS pickups' TopVia1 areas were 0.7 x 0.6 um, and
Magic wrote no TopVia1 cut (0.42 um) into them, so each top plate stood alone. Fix: 0.8 x 0.8 um via
areas on 1.6 x 1.0 um metal5 pads (`signoff run signoff/lna_core.toml --only drc,lvs`).

**LVS: the MIM's plates swapped.** Cause: the kit's cap_cmim takes the top plate (MIM, TopMetal1) as its
first pin and the bottom plate (Metal5) as its second; the schematic had VCG first, the layout VCG on
the bottom plates. Fix: VSS first, VCG second, the bottom plates fed by metal4 from below.

**DRC M2.b at the VCG line's via.** Cause: a 0.61 um tall via2 pad beside the last drain via's pad of MS1
left a 0.03 um notch in metal2. Fix: a single 0.2 um via2 inside the strap.

### The RF-grade redraw (review DR-17, DR-19, DR-22, DR-26)

Figures from `build/venv/bin/python layout/drawn.py build/layout/lna_core.gds
build/extracted/lna_core.spice` (the drawn bench) on the GDS named, the release's GDS (commit 0a6fa1d)
against this redraw, and the noise bench at tt (`signoff sim signoff/esker_wake.toml noise ac s11
--corner tt --samples 0`) with the extracted core.

**The release's RF wiring was 8 to 13 ohm, far above the review's lower bound.** The review counted 3.6
ohm (gate) and 2.6 ohm (source) with every device terminal tied; the drawn bench's tied bound gives 3.40
and 2.49 ohm, and its effective figure (current leaving in equal shares at every finger) 12.9 ohm
(gate) and 11.8 ohm (source). Cause: single via4 cuts at the metal5 jumps of the crossovers carry half a
side's current (4.5 ohm of GP's effective figure, 9.0 of GN's), and 0.8 um metal4 buses with the port at
one end. Fix: each pair segment has a gate strip of metal1 to metal5 along its near edge with via
arrays at every layer, three-cut stacks on the far gate bar, source sheets of metal2 to metal5 over the
fingers with a ten-cut via1 column on every source stripe, the source links on TopMetal1 (SP) and
TopMetal2 (SN) with TopVia arrays, 2 to 3 um metal5 jumps with via4 arrays, and the ports at the links'
centres: r_gate 0.615 ohm (GN; GP 0.557), r_source 0.164 ohm (SN; SP 0.143).

**The wiring's cost in NF, as the review measured it.** A noise run with the drawn bench's effective
figures put into the top as lumped resistors was made on commit 60e204b's core from a deck edited in a
run folder; no committed file remakes it, so its figures are withdrawn here (the design review, DR-35).
A committed deck for it belongs to the issue on the core's landing pads. The review's own figures: its
lower bounds (3.6 and 2.6 ohm) moved NF from 2.91 to 3.34 dB at tt and from 3.73 to 4.21 dB at ss_hot.
The model's count (wiring_fm1, gate and source) gives +0.036 dB at tt with the gate's R/(12N^2).

**r_gate still misses 0.5 ohm.** Doubling the gate strip's via1 rows left 0.13 ohm in via1, since the
far bar's single-cut links carry part of the current; three-cut stacks there took GP from 0.684 to 0.557
ohm. What is left on GN is the crossover: its via4 arrays (0.23 ohm) and metal4 and metal5 (about 0.18
ohm). Not fixed in that redraw; the later crossover redraw met the row (below, "The gate crossover").

**r_drain (9.6 ohm) and r_tail (4.2 ohm) were not redrawn.** The drawn bench's split of DP: via4 4.50
ohm (one cut where each cascode drain line meets the metal5 spine), metal5 1.69 (the 0.6 um spine over
48 um), via3 1.13 (one cut a riser), metal4 1.18; of TAIL: via3 2.31 and metal3 0.97 (single-cut
risers). The fix is the gate's and source's: via arrays at the spine junctions and on the risers, and the
spines on a top metal. Not done in this issue (signoff/pending).

**Gate-to-source wiring capacitance doubled with the source sheets.** A source sheet over the fingers
0.32 um from the gate strip raised GP-SP from 23 to 53 fF, and GP's total wiring capacitance from 58.6
to 103.2 fF. Pulling the strip's metal4 and metal5 back by 1.15 um gave 52.7 fF only: most of it is the
metal3 gate links 0.25 um from the sheet's metal3. S11 at tt moved from -18.1 to -15.6 dB (still met);
wider slots in the sheets are the next step.

**XP grew instead of shrinking (DR-26).** The long metal5 link between the halves became short
metal3 and metal4 in the gaps beside the replica, but XP's wiring went from 123.9 to 136.7 fF (XN 124.0
to 136.9): XP-SP rose from 63 to 70 fF, since the source sheets' metal2 crosses the drain stripes, and
XP-GP from 15.7 to 18.8 fF. The cascodes' share of F-1 at tt stayed at 0.236 (0.23 before), and NF at tt
rose from 2.912 to 2.994 dB with the larger input and XP capacitance, so the row nf_budget (2.8 dB)
is missed (signoff/pending). The wiring resistance that the redraw removed is not in that figure (the
benches keep capacitance only); the model counts it.

**DN-VTAIL 4.9 fF against DP-VTAIL 0.03 fF.** Cause: DN's line in half B ran 0.36 um above the VTAIL
line in channel D (moving the VTAIL vertical changed 0.1 fF). Fix: half B 2 um higher; 0.91 fF.

**DP-VDD 15.9 fF against DN-VDD 9.4 fF.** Cause: DP ran beside the VDD bus across half B while DN sat a
track further away, and the bus stopped short of DN's spine. Fix: half B's outer channel reordered to
DP, VDD, DN and the bus run equally far past both spines. The largest P/N difference is now SN-VSS 7.90
fF against SP-VSS 6.00 fF (pn_coupling 1.90 fF, limit 1), its cause not found in this issue
(signoff/pending).

**Ties 21 um away (DR-19).** Cause: the release had a ring and one stripe in channel D only. Fix: 0.6 um
ptap stripes from ring to ring in channel A (half A), channel C (half B) and after tail rows 1 and 3;
tie_distance 7.35 um (was 20.95; 558 um2 of active lay beyond 15 um, now none beyond 10 um).

**A port label landed on space.** Cause: the label loop read `xs0`, which the ties section had reused
under the same name. Fix: the ties use `xt0` and `xt1`.

**The planted supply strap no longer shows.** A VSS strap of TopMetal2 over half A's gate strip adds
0.49 fF to GP-VSS and 0.83 fF to SP-VSS over the new buses, inside the P/N difference the core already
has. Fix: the planted layout fault is now a ptap stripe left out (tests/faults/tie_stripe_dropped.patch):
tie_distance 18.8 um with it, caught by the row tie_distance.

**The CM kick into a choke rang longer on the redrawn core.** The sign-off run before the fix (`signoff
run signoff/esker_wake.toml`, this issue) gave cm_kick 0.120 at ff_cold (limit 0.1; the release had
0.082 there): the ringing left 200 to 250 ns after a CM kick with the 3 uH CM termination. Cause: the
redraw's wiring capacitance at GP, SP and XP moved the CM network, which was already within 20 % of the
row. Fix: the tail bypass's damping resistor from about 64 to about 80 ohm (rppd l 2.7 to 3.4 um):
cm_kick 0.045 at ff_cold, 0.013 to 0.029 elsewhere, Re Zin,cm at least 6.4 ohm (ss_cold, was 7.5) and CM
rejection at least 37.9 dB (`signoff sim signoff/esker_wake.toml cm --corner
ff_cold,ss_cold,tt,ff_hot,ss_hot --samples 0`).

### The drain and TAIL redraw (review DR-36)

Figures from the drawn bench on this redraw's GDS (`make layout-gds`, `signoff extract
signoff/lna_core.toml lna_core`, then `build/venv/bin/python layout/drawn.py build/layout/lna_core.gds
build/extracted/lna_core.spice`) and from `make layout-check` (the core's sign-off), unless another run is
named. The rows are argued by DC drop and by the current a cut carries, not by NF (review DR-36).

**Single cuts carried 0.6 to 0.73 mA.** The drawn bench's new figure i_cut_max_ma (the largest DC
current through one via cut of DP, DN or TAIL, 1.2 mA into each drain and 2.4 mA into TAIL in equal
shares at every finger) gives on the release's GDS (commit 6ba30b8's script) 0.600 mA in the one via4
cut where half B's drain line met each spine, and 0.732 mA in the via3 cut of the TAIL riser under the
port. Fix: each core cascode segment carries a drain sheet: on every drain stripe a metal2 column with
via1 and via2 columns (nine cuts each), metal3 plates between the gate links with via3 arrays, metal4 and
metal5 sheets with a via4 array and TopVia1 up to a TopMetal1 sheet; DP and DN run on TopMetal2 (spines
2.4 um wide down each side, bands over the cascode rows) with TopVia2 arrays into the sheets. The tail has
a metal2 column with via1 and via2 columns (eight cuts) on every core drain stripe, metal3 plates with
via3 arrays over every row, and a metal4 plane over the whole array. r_drain 9.61 to 0.363 ohm (DN; DP
0.354; the largest parts TopMetal2 0.088, via1 and via2 0.063 each, TopVia2 0.057), r_tail 4.19 to 0.204
ohm (metal4 0.152: the port sits at the plane's corner), i_cut_max_ma 0.732 to 0.078 (a TopVia2 cut, 0.9
um; the largest in Via1 to Via4 is TAIL's 0.0096 mA). The drops at the bias current: 1.2 mA x 0.36 ohm =
0.4 mV a side and 2.4 mA x 0.20 ohm = 0.5 mV, against 11.5 and 10 mV before.

**DRC M4.f on the tail's plane.** Cause: the first plane ran up into channel D's TAIL line, 0.4 um from
the VTAIL line; metal4 wider than 10 um needs 0.6 um over a run of more than 10 um, and the kit's deck
finds the wide part by sizing the metal down and up by 5 um, so the TAIL line flush with the plane's top
counted as wide. Fix: the plane stops 0.5 um short of channel D and joins a TAIL line over units 0 and 1
(the port) through a neck; its wide part is 1.7 um from the VTAIL line. The plane is split over k = 14's
gate link from row 2 up (the deck asks for slits in metal wider than 30 um).

**The wiring capacitance that the sheets add.** Extracted wiring (`make layout-check`): DP 54.0 to 73.7
fF, DN 54.8 to 74.2 fF (the sheets over the cascodes' drain halves and the top-metal links), TAIL 92.6 to
167.9 fF (the plates beside the tail's gate links and the plane), XP 136.7 to 139.8 fF (the drain
columns and plates over the cascodes' source stripes); GP and SP unchanged. pn_coupling fell from 1.90 to
0.87 fF: SN-VSS 7.90 to 6.28 fF and SP-VSS 6.00 to 5.42 fF (which of the new shapes took the substrate
coupling from SN's top metals was not isolated); the largest difference is now GP-RX 1.04 fF against
GN-RX 0.18 fF, then SN-VSS against SP-VSS (0.87 fF) and SN-DP 0.97 fF against SP-DN 0.13 fF.

### The gate crossover (review DR-32)

Figures from the drawn bench as above, each variant a redraw of layout/lna_core.tcl's channel-B
crossover on this issue's drain and TAIL redraw, and from `make layout-check` for the one kept.

**A rotation-symmetric crossover has no room in the centre column.** A drawing that maps onto itself
under a 180 degree rotation about the core's centre puts both gate links through that centre, GP on one
of metal4 and metal5 and GN on the other. The centre (x = 22.13 um, the middle of channel B) holds the RX
and REP links (metal5, 0.51 um either side of it), the RT spine (metal5) up to the RT track, and the VBG
track (metal4, from x = 19.94 um to the right-hand pull-downs) whose top edge runs through it. Not drawn
in this issue: it needs those links and tracks moved first.

**The redraw's first attempt shorted GP to GN.** Cause: GP's 2 um jump moved left to x = 17.5 um to get
metal4 beside it clear of the VBG and RT tracks, over the end of half B's left strip (GN) at half B's
strip level (the drawn bench found 128 gate terminals on each net, LVS would have failed). Fix: the jump
stays at x = 18.9 to 20.9 um, right of that strip.

**Widening GP by the centre column's verticals traded r_gate for P/N coupling.** Variants with GP's
jump in metal5 to 0.24 um from the RX link and metal5 over GP's run beside the RT spine gave r_gate
0.441 ohm (GP) and 0.435 ohm (GN), but GP-RX 2.10 fF against GN-RX 0.11 fF and GP-RT 2.33 fF against
GN-RT 0.22 fF (pn_coupling 2.11 fF). Kept: GP's jump at 18.9 to 20.9 um in metal5 with metal4 under it
up to 0.28 um short of x = 19.94 um (via4 arrays over and above half B's strip level), its run at half B's
strip level in metal4; GN's bridge and its vertical into half B's left strip in metal4 and metal5, its
run x1 in metal4, narrowed from 2 um to 1 um so that the two links agree (at 2 um GN was 0.378 ohm,
15 to 20 % under GP); the RT track starts 0.4 um before the replica's first source riser instead of under GP's jump
(GP-RT 1.23 to 1.03 fF). r_gate 0.615 to 0.483 ohm (GP; GN 0.462, r_gate_pn_pct 4.6 %), pn_coupling
0.933 fF (GP-RX 1.05 fF against GN-RX 0.11 fF; then GP-SP against GN-SN and SN-VSS against SP-VSS, 0.86
fF each). The source links are as the release drew them (SP on TopMetal1, SN on TopMetal2 over
TopMetal1 pads): SN-VSS against SP-VSS is 0.86 fF of the 1 fF.

**A rotation-symmetric source crossover moved the P/N difference elsewhere.** Tried
(layout/dr32_source_staircase.patch, a what-if applied to a copy): a TopMetal1 pad under TopMetal2 on
each of the four sheets, and the links as two staircases mirrored about the centre line that together
map onto themselves under a 180 degree rotation, SP in TopMetal2 and SN in TopMetal1 under it in the
middle of channel B. r_source 0.163 ohm (SP) and 0.149 ohm (SN), but pn_coupling 1.12 fF: DN-VSS 10.02
fF against DP-VSS 8.91 fF, GN-SN 52.98 fF against GP-SP 51.92 fF (SN's TopMetal1 over GN's crossover),
GP-SN 0.85 fF against GN-SP 0.06 fF (SN's lower vertical over GP's jump). Over a gate crossover that is
not itself symmetric, a source crossover on two different top metals shows it. Not kept.

**The RF rows on the redrawn core.** `signoff sim signoff/esker_wake.toml ac noise s11 cm --corner tt
--samples 0` on the extracted core after the drain and TAIL redraw, then after the gate crossover: gain
18.669 and 18.665 dB, NF 2.996 and 2.996 dB, S11 -15.73 and -15.81 dB, CM rejection 40.00 and 40.02 dB,
cm_kick 0.0269 and 0.0264, Re Zin,cm 7.29 and 7.29 ohm, Re Zin,dm 68.8 and 69.0 ohm (the release's run:
18.71 dB, 2.991 dB, -15.62 dB, 40.35 dB, 0.0225, 7.93 ohm, 69.0 ohm). The benches keep capacitance only,
so the lower wiring resistance is in none of these; the extra drain and TAIL capacitance moved them by
less than 0.05 dB.

### The source sheets' metal3 beside the gate links (review DR-33), attempt 2 at nf_budget

**Metal3 1 um from every gate link leaves no metal3 in the sheet.** The far bar's gate links (metal3)
stand on every fourth stripe, 2.04 um apart; a sheet plate 1 um from both neighbours would be -0.26 um
wide, and without metal3 the sheet's metal2 no longer reaches its metal4. Tried (layout/dr33_sheet_metal3.patch,
a what-if applied to a copy): links on every eighth stripe only, the sheet's metal3 plates 1.78 um wide
between them, 1 um from each. The extraction and the drawn bench on that GDS (commands in the patch's
header) against the kept drawing: GP's wiring 103.6 to 75.1 fF (GP-SP 52.7 to 30.1 fF, GP-XP 18.9 to
13.6 fF), SP's 133.9 to 111.1 fF, XP's 139.8 to 134.4 fF; `signoff sim signoff/esker_wake.toml noise
s11 --corner tt --samples 0`: NF 2.996 to 2.921 dB (the cascodes' share of F-1 0.235 to 0.227, the
followers' 0.206 to 0.194), S11 -15.81 to -17.32 dB. It falls short twice: r_gate 0.483 to 0.613 ohm
(GP; via1 and via2 0.068 to 0.118 ohm each, half the far bar's links gone), above the 0.5 ohm row, and
NF stays above the 2.8 dB budget by 0.12 dB. Not kept. What is left for nf_budget is the review's
other half of DR-33, XP (the pair's drains and the cascodes' sources on one diffusion).

### XP shortened (review DR-33), attempt 3 at nf_budget

Figures from the fast loop (`make layout-gds`, `signoff extract signoff/lna_core.toml lna_core`, then
`build/venv/bin/python layout/drawn.py build/layout/lna_core.gds build/extracted/lna_core.spice`), the
coupling capacitors of the extracted netlist that loop writes (build/extracted/lna_core.spice), and
`signoff sim signoff/esker_wake.toml noise ac s11 --corner tt --samples 0` on the extracted core, before
(commit 799bcd9's script) and after (commit 7229afe's); the core's sign-off from `signoff run
signoff/lna_core.toml -j 2`.

**What was drawn.** The generator draws single devices, so the pair's drains and the cascodes' sources
are not one diffusion; the cascode row is abutted to the pair row instead. The cascode row moved from 9.0
to 7.95 um above the pair row's edge (the two rows' widened gate bars 0.22 um apart). Channel A's and
channel C's drain lines (metal2) are gone: the pair's drain strap carries XP, RX and XN to the links
between the halves. Risers stand only on the stripes under a cascode segment (four of a segment's eight),
4.56 um long instead of 5.61; the other four are gone. The ptap stripe that lay between the rows moved
outboard of the cascode row, and a new stripe in channel B runs beside each pair row, 0.3 um from its gate
strip, its metal1 bridged to the pair's dummies: tie_distance 7.35 to 9.3 um. The planted fault now
leaves out half A's channel-B stripe: tie_distance 11.3 um with it, caught by the row. The [[fault]]'s
comment in signoff/lna_core.toml still names channel A's stripe and 18.8 um.

**XP's wiring fell by 10 fF, not by the review's estimate.** XP 139.8 to 129.7 fF, XN 140.0 to 129.7 fF:
XP-GP 18.9 to 13.3 fF, XP-VCG 7.7 to 6.8, XP-VSS 4.9 to 2.3, XP-DP 34.7 to 34.5, XP-SP 69.9 to 69.4.
NF at tt 2.996 to 2.951 dB, the cascodes' share of F-1 0.2355 to 0.2251 (printed as fm1_bias, see
below), gain 18.664 to 18.832 dB, S11 -15.81 to -15.96 dB. nf_budget is missed by 0.15 dB. Cause:
XP-SP and XP-DP lie within the rows, not between them. The pair's drain stripes sit among its source
stripes under the source sheet, and the cascodes' source stripes among their drain stripes under the
drain sheet. The review's estimate (0.236 to about 0.14) needs the shared diffusion, which takes those
stripes away; abutted rows leave them. Two variants on
top were tried: the cascodes' drain-sheet metal3 over their drain stripes only, and the pair's source
sheets 0.5 um shorter on the drain side. Each took less off XP than the abutment, and raised r_drain or
r_source. Not kept. What is left is the stacked finger (source, pair gate, XP, cascode gate, drain on one
active), which the generator does not draw. Kept: the abutted rows. `signoff run signoff/lna_core.toml
-j 2` gave DRC clean, LVS 99 devices and 13 ports, r_gate 0.483, r_source 0.164, r_drain 0.366 (was
0.363), r_tail 0.204 ohm, tie_distance 9.3 um, pn_coupling 0.951 fF (SN-DP 1.08 against SP-DN 0.13 fF;
was 0.933) and replica_ratio 1.39 % at worst. The fault was caught. The CM rows at ff_cold stay met:
`signoff sim signoff/esker_wake.toml cm --corner ff_cold --samples 0` gave cm_kick
0.0583 to 0.0558 (limit 0.1), CM rejection 40.00 to 40.21 dB, and Re Zin,cm 8.02 to 7.65 ohm.

**The noise bench puts the cascodes in fm1_bias.** Cause: benches/rfpost.py places an extracted core's
devices by their nets. It takes a cascode to be a device with its gate on VDD. The cascodes' gates are on
VCG since the gate switches went in, so all 64 fall into bias, and fm1_cascodes reads 0 on the extracted
core. The run's noise_dev.dat was split again with gates on VCG counted as cascodes, a reading by hand
that is not committed. It gave the same 0.2251 as cascodes and 0 for the rest of bias, so fm1_bias is
the cascodes' share here. Not fixed in this issue: the bench is outside it.

### Landing pads and the 180-degree crossover (review DR-32, DR-34)

Figures from the fast loop on each step's GDS (`make layout-gds`, `signoff extract signoff/lna_core.toml
lna_core`, then `build/venv/bin/python layout/drawn.py build/layout/lna_core.gds
build/extracted/lna_core.spice`), the coupling capacitors of the extracted netlist that loop writes
(build/extracted/lna_core.spice), `signoff run signoff/lna_core.toml --only drc,lvs` for each kept
drawing, and `signoff run signoff/lna_core.toml -j 2` for the last one (commit named in the branch's
log). Before: r_gate 0.483 ohm (GP; GN 0.462), r_source 0.164, r_drain 0.366, r_tail 0.204 ohm,
pn_coupling 0.951 fF, with the ports inside the core (commit 94cea0c).

**What was drawn.** Every RF port stands on a pad at the core's edge, facing its coil (architecture,
"Blocks and ports"), P and N mirror images: GP and GN on TopMetal1 at the left and right edges of
channel B (a gate coil's core-side end is its inner turn, whose underpass is TopMetal1, and TopMetal1
passes under the drain spines), SP and SN on TopMetal2 at the bottom edge, TAIL on TopMetal1 between them
(a centre tap comes back under its winding on the TopMetal1 underpass), DP and DN on TopMetal2 at the top
edge above the VCG MIMs. The drains now cross in half A (DN's spine on the left, DP's on the right), so
that half B's centre gap is free of TopMetal2 for the source leads. Every source sheet carries the same
TopMetal1/TopMetal2 stack (DR-32); the gates and the sources each cross in a drawing that maps onto itself
under a 180-degree rotation about the core's centre. RX and REP moved to metal3, the VBG and RT tracks to
metal2 under the gates' crossing, the RT spine stops on half B's replica riser. The core is 64.3 x 134.4
um (was 130.5 um tall): the MIMs stand 4.5 um above the top ring.

**A crossover that maps onto itself cannot swap its layers halfway.** The rotation about the core's
centre maps P's two pair segments (top left, bottom right) onto each other, and N's likewise, so it maps
each link onto itself, and a link's layer at a point is its layer at the image point. Both links pass
the centre, one over the other, and neither can drop to the other layer for one half only. Drawn
instead: both links of a pair on the same stack (metal4 and metal5 for the gates, TopMetal1 and TopMetal2
for the sources), each dropping one of its two layers over the one crossing at the centre.

**First step: r_gate 0.701 ohm through the old gate crossover.** With the pads and the source crossover
in place and the old gate crossover kept (commit 6bade99): r_gate 0.701 (GN; GP 0.679), r_source 0.223,
r_drain 0.384 ohm, pn_coupling 2.465 fF (GP-SP 55.44 against GN-SN 52.97 fF). The TAIL pad's first via
arrays (4 x 3 um) gave r_tail 0.442 ohm (TopVia1 0.183, via4 0.161, 2.4 mA through twelve TopVia1 cuts);
a TopMetal1 strip up the centre line over a metal5 plate, arrays over all of it: 0.138 ohm.

**The source crossover's layer at the centre sets GP-SP against GN-SN.** At the centre four nets are
stacked: GP's bar (metal4), GN's bar (metal5), then the sources' two. With SP keeping TopMetal1 over the
crossing, GN-SP was 2.12 fF against GP-SN 0.78 fF, and GP-SP 56.98 against GN-SN 54.88 fF (SP's 4 um
TopMetal1 arms over GP's arms). With SN keeping TopMetal1 (the two adjacent layers at the centre both on
the N side): GP-SP 56.69 against 55.25 fF, GN-SP 1.54 against 1.02 fF; with SP's arms 2.5 um wide and
left of GP's arms: 55.80 against 55.18 fF. Kept.

**DN-VSS stood 1.5 fF above DP-VSS.** The two drain bands in half A differ only in height (DN's far band
next to the top ring and the MIMs, DP's near band): drawing DP on the far band instead gave DP-VSS 17.62
against DN-VSS 16.27 fF, so the far band's place is the cause, not the nets. Tried: the MIMs 2 um higher
(1.21 fF); both bands 3.05 um (1.275 fF, but one row of TopVia2 in them: r_drain 0.426 ohm, TopVia2 0.092);
half A's drain sheets run on under both whole bands (1.28 fF); the MIMs 4.5 um above the ring (1.02 fF);
the bands 3 um except over their own segment, where they keep 4 um for two TopVia2 rows (0.92 fF). Kept
the last three.

**GN's lead passed over VBG, GP's over nothing.** VBG runs from the replica to its pull-down at the right
end of channel B, under GN's TopMetal1 lead: GN-VBG 3.19 against GP-VBG 1.77 fF. Tried: VBG in metal2 to
x = 45.8 um before rising (1.02 fF); the gate leads narrowed to clear the VBG track (0.79 fF, but r_gate
0.508 ohm); the VBG track moved down, next to GP's strip in half B (GP-VBG 2.64 against GN-VBG 1.40 fF).
Kept: metal4 VSS shields over the VBG track, mirrored on the left, a metal5 VSS plate over its rise to
metal4, the replica's middle gate link stopped at its near bar (under GN's bar): 0.80 fF.

**r_gate: the metal and vias from the pad are 0.404 ohm, not 0.38.** Steps on the fast loop, worse side
first: the rotation-symmetric gate crossing with 3 um bars and a 3.65 um lead, TopVia1 three rows: 0.559
(GN; GP 0.532, 5.1 % apart); a via1 row along every far gate bar (via1 0.068 to 0.034) and a 6.15 um lead
(TopMetal1 0.078 to 0.047, TopVia1 0.062 to 0.038): 0.456; the strips' metal4 and metal5 run on down to
the VBG shields: 0.423 (GP 0.404); 4 um bars for both: GP 0.388, GN 0.421 (8.5 % apart: GN's current runs
along its strip's 2 um run-on to the centre, GP's drops at once into its arm); GN's bar 4 um, GP's 3 um:
0.409 and 0.407, but GN-VBG 1.14 fF (the wider bar over the replica's VBG links); GN's bar 3.5 um: 0.416
and 0.404; GN's run-ons raised into the replica's column (GN-VBG 1.12 fF) or under half A's right
source sheet (GN-SN 1.6 fF up) were not kept; the strips' metal2 and metal3 run on as well: 0.394 (GP
0.382), but GN-VBG 2.32 fF (metal2 beside the VBG track), metal3 alone 1.16 fF, not kept. Kept: 0.404
ohm (GN; GP 0.393, 3.0 % apart). GN's parts: metal5 0.111, via2 0.051, TopMetal1 0.040, via4 0.039, via3
0.038, via1 0.034, metal3 0.031, TopVia1 0.031, metal4 0.026. With the kit's gate contacts (15 ohm over
128 a side, +0.117 ohm) that is 0.521 ohm, over the row's 0.5: not met. What is left: the far strip is
reached only through the crossing, in metal4 and metal5 (the sources' arms and bar hold TopMetal1 over
it), and the far bar's links (metal3, 0.25 um from the source sheets' metal3, DR-33) carry half the
current through three via2 cuts each. r_source 0.221 ohm (SN; +0.01 for the active contacts).

**The planted supply strap is back, and missed.** tests/faults/gp_supply_strap.patch now draws a VSS
strap of TopMetal2 over GP's landing pad, tied to the left ring: GP-VSS 31.738 against GN-VSS 31.277
fF (31.553 and 31.277 without it), pn_coupling 0.911 fF with it (GP-SP against GN-SN; the strap lowers
DN-VSS), so no row catches it. tie_stripe_dropped, refreshed: tie_distance 11.3 um with it, caught. The
VBG shields are tied through the pair dummies' metal1 bridges, so that the dropped stripe leaves them
tied (DRC and LVS pass with either patch).

**The RF rows at tt on the extracted core.** `signoff sim signoff/esker_wake.toml ac noise s11 cm
--corner tt --samples 0` on the core of commit 94cea0c's script against this drawing (commit c160a18's
script): gain 18.836 to 18.816 dB, NF 2.949 to 2.994 dB, S11 -15.97 to -14.44 dB, CM rejection 40.23 to
39.63 dB, cm_kick 0.0285 to 0.0311, Re Zin,cm 7.39 to 7.02 ohm, Re Zin,dm 68.5 to 65.6 ohm: every row
met, nf_budget (2.8 dB, pending) 0.045 dB further off. Cause: the extracted wiring capacitance went from
982.9 to 1100 fF (`signoff run signoff/lna_core.toml -j 2`), GP's from 102.9 to 122.8 fF: GP-VSS 23.8 to
31.6 fF (the pad and its lead, the VBG shields under the lead), GP-GN 3.6 to 8.2 fF (the crossing's
overlap and its 0.5 um gaps), GP-SP 52.7 to 56.3 fF, GP-XP 13.3 to 15.2 fF (the far bars' metal2 straps);
SP's from 133.8 to 163.8 fF (SP-TAIL 12.1 fF, its lead over the tail array). The lower wiring resistance
is in none of these figures (capacitance only). Widening the crossing's gaps from 0.5 to 0.8 um gave
GP-GN 7.2 fF and r_gate 0.409 ohm: not kept.

**The core's sign-off.** `signoff run signoff/lna_core.toml -j 2` on commit c160a18: DRC clean, LVS 99
devices and 13 ports, replica_ratio 1.36 % at worst, r_gate 0.404, r_source 0.221, r_drain 0.396, r_tail
0.138 ohm, tie_distance 9.3 um, pn_coupling 0.933 fF (DN-VSS against DP-VSS), tie_stripe_dropped caught
(11.3 um), gp_supply_strap not caught (the run's verdict FAIL until it stands on the pending list).

**r_gate with the contacts counted, one more attempt.** Figures from the fast loop as above on each
step's GDS, then `signoff run signoff/lna_core.toml --only drc,lvs -j 2` (clean and matched at each kept
step) and `signoff run signoff/lna_core.toml -j 2` on the last. Before: r_gate 0.5585 ohm (GN; GP
0.547), metal and vias 0.394, contacts 0.118 (128 Cont), gate poly 0.047. Steps, GN first:
- A second gate contact on every pair finger head: the generator's 0.3 x 0.3 um head grown 0.34 um
  outwards (away from the channel, under the bars' metal1; the far heads then stand 0.62 um from the
  cascodes' heads) with one more Cont 0.18 um beyond the generator's. 0.4993 ohm (GP 0.488), contacts
  0.059 (256 Cont a side); GP's wiring 122.8 to 124.4 fF (the heads' poly). Kept.
- A second row of via2 under each far-bar link (metal2 and metal3 grown down to 0.51 um from the drain
  strap): across the link's whole 1.32 um pad (six cuts) 0.4779 ohm but GP-XP 15.23 to 16.96 fF (the
  pad 0.21 um from the drain risers over 0.31 um more); over 0.72 um only (two cuts, 0.51 um from the
  risers) 0.4826 ohm (GP 0.471), Via2 0.047 to 0.032, GP-XP 15.82 fF, GP's wiring 125.2 fF. The second
  kept.

Met: r_gate 0.4826 ohm (GP 0.471, r_gate_pn_pct 2.47, metal and vias alone 3.17 %). The core's sign-off
gave DRC clean, LVS matched, r_source 0.250, r_drain 0.455, r_tail 0.157 ohm, tie_distance 9.3 um,
pn_coupling 0.934 fF, replica_ratio 1.36 % at worst, tie_stripe_dropped caught, gp_supply_strap missed
(GP-VSS 33.337 against GN-VSS 32.876 fF with it, 33.152 without; pn_coupling 0.911 fF). The margin is
thin in one respect: the drawn bench joins a head's two contacts at one node, so the 0.18 um of head
poly between them (0.6 square, 4.2 ohm at 7.0 ohm/sq) is not counted; with it a head's contacts are
15 in parallel with 19.2 ohm, 8.4 against 7.5 ohm, and the contacts' share would be about 0.066 instead
of 0.059 ohm (r_gate about 0.490). What is left in GN's 0.483: metal5 0.111 (the crossing, where GN keeps
metal5 alone), TopMetal1 0.040, via4 0.039, via3 0.038, via1 0.032, via2 0.032, TopVia1 0.031, metal3 0.028
(the far-bar links), metal4 0.026; contacts 0.059, gate poly 0.045. `signoff sim signoff/esker_wake.toml
ac noise s11 --corner tt --samples 0` on the extracted core: gain 18.816 to 18.804 dB, NF 2.994 to 3.000
dB, S11 -14.44 to -14.28 dB, Re Zin,dm 65.6 to 65.4 ohm (the added 2.4 fF on each gate; the benches keep
capacitance only, so the lower gate resistance is in none of these); nf_budget 0.006 dB further off.

### The drawn bench (layout/drawn.py)

**Cell centres as equipotential ends.** The first network put the port's and the tied terminals'
potential at their cells' centres, adding half a cell at each end: 7.48 squares for a 7.30-square test
line (+2.5 %). The known-answer tests caught it; fix: those nodes' potential sits at their edges.

**One grid for every layer was too slow.** A grid shared by all layers gave 300k nodes on the stacked
buses: 99 s and 3.1 GB. Fix: a grid a layer, linked at the vias: 7 s and 0.4 GB, the same figures
within 0.1 %.

**gate_cap_mismatch missed the asymmetry (DR-22).** It passed at 0.17 fF while DP-VDD and DN-VDD
differed by 6.44 fF and GP-SP and GN-SN by 1.09 fF. Cause: it compared only the two gates' input
capacitance. Fix: the row pn_coupling over every P/N pair and every other net.

**From the landing pads, contacts counted (review DR-34).** Figures from `signoff extract
signoff/lna_core.toml lna_core`, then `build/venv/bin/python layout/drawn.py build/layout/lna_core.gds
build/extracted/lna_core.spice`, on the GDS of commit 94cea0c's script, with the bench of commit 94cea0c
(before) and of this change (after); `signoff run signoff/lna_core.toml -j 2` gave the same after-figures.
What changed:
- The port is where the lead lands: the labelled TopMetal2 shape when it is one rectangle, or the part of
  it under the label's own rectangle (the kit's Magic output rules write a port label drawn with an area
  on TopMetal2 as a pin shape, 134/2, layer MET7PIN), whose outer side lies within 2 um of the core's
  outline with no other TopMetal2 between. The whole pad is one potential (the lead lands on all of it), so its via stack down to the bus
  counts. Any other port is named on a `landing:` line, counted in rf_ports_off_pad, and measured from
  its label as before. A pad painted onto a TopMetal2 bus merges with it in the GDS: it lands only with
  its label drawn over the pad.
- Every sheet and cut resistance is read from the kit's typical ITF at run time (a missing file fails):
  Cont 15 ohm onto GatPoly and ContIntActiv 17 ohm onto Activ a 0.16 um contact (the kit's Magic
  extraction rules give the same), GatPoly 7.0 ohm/sq.
- Each terminal is a node behind its contacts: a source or drain strip's diffusion one node; a gate finger
  a T, each end's contacts, the neck (the poly from them to the channel, slab by slab: 0.07 um of the
  0.3 um head and 0.07 um of the 0.13 um poly, 5.40 ohm) and half the channel's poly to its middle. The T's
  own term for the channel's poly (R/4) is left out, since the model's R/(12N^2) counts it.
- Printed: each side (r_gate_gp_ohm to r_drain_dn_ohm), each figure's split into metal and vias, contacts
  and gate poly, r_gate_wiring_pn_pct (metal and vias alone), the largest current through one contact,
  and the wiring capacitance of GP, GN, SP, SN, XP and XN with their largest neighbours (GP 102.9 fF: SP
  52.7, VSS 23.8, XP 13.3; SP 133.8 fF; XP 129.7 fF: SP 69.4, DP 34.5).
- signoff/lna_core.toml: the row r_gate_pn (at most 5 %); the rows' comments from the landing pad with
  contacts counted, the drain's and TAIL's by DC drop and the current a cut.

| figure | before | after |
|---|---|---|
| r_gate_ohm (GP; GN) | 0.483 (0.462) | 0.630 (0.609): metal and vias 0.459, Cont 0.118, poly 0.053 |
| r_gate_tied_ohm, r_gate_max_ohm | 0.336, 1.681 | 0.505, 11.85 |
| r_gate_pn_pct | 4.57 | 3.47 (metal and vias alone 4.82) |
| r_source_ohm (SN; SP) | 0.164 (0.143) | 0.192 (0.172): ContIntActiv 0.029 |
| r_drain_ohm (DN; DP) | 0.366 (0.356) | 0.424 (0.415): ContIntActiv 0.059 |
| r_tail_ohm | 0.204 | 0.223: ContIntActiv 0.019 |
| i_cut_max_ma | 0.078 | 0.078 (worst contact 0.0045 mA) |
| rf_ports_off_pad | (none) | 7 |
| tie_distance_um, pn_coupling_ff | 9.3, 0.951 | 9.3, 0.951 |

**A gate taken as one node let the current cross the fingers.** The first cut joined each finger's two
head contacts at one node with no poly between them. The metal-and-vias share of r_gate fell from 0.483 to
0.380 ohm (GP), and the contacts read 0.147 ohm instead of 15/128 = 0.117. Cause: the current crossed
from the gate strip to the far bar through 64 fingers of two 15 ohm contacts in parallel (0.47 ohm, as
low as the wiring); the channel's poly between the heads (7.0 x 6.25/0.13 = 336.5 ohm a finger) was
missing. Fix: the T above. Of GP's 0.053 ohm of poly, the necks are 2.70/64 = 0.042 and the rest is
current between the heads; metal and vias 0.459 (via1 and via2 0.059 each, against 0.068). The test of a
finger fed at its two ends from two potentials gives the closed form (12.92 ohm, against 12.37 with one
node).

**An echo line read as a figure.** The split first printed "effective 44.539 ohm = metal and vias ...",
and the test that every line with " = " is a figure failed on it. Fix: a colon.

**Not met: r_gate 0.630 ohm against 0.5 (GP; GN 0.609).** The contacts (0.118) and the gate poly
(0.053) leave about 0.33 ohm for the metal and vias; today they take 0.459. The core's sign-off (`signoff run
signoff/lna_core.toml -j 2`) ends SIGNOFF FAIL on r_gate alone (the fault still caught). The row stands;
the wiring is the layout's to bring down.

**r_gate_pn with contacts counted is looser in ohms.** The two sides differ by 0.021 ohm: 3.47 % of the
whole figure, 4.82 % of the metal and vias alone (the contacts and necks are alike on both sides). The row
judges the metal and vias alone (r_gate_wiring_pn_pct), as it did before the contacts were counted, so
that counting them does not ease it; the bench prints both.

### The wiring's whole cost (review DR-34)

Figures from `make rx` (benches/rx.mk; its summary build/rx/rx.txt, printed by benches/rxreport.py) on the
design of commit 94cea0c (the runs started at commit bc288c3, which changed no design file; benches/rx.mk's
tolerance of the limits' missed rows was uncommitted then, and the model's run came after commit 62cb39b),
at tt and ss_hot, unless another run is named. Every bench there is the sign-off's own deck: the
capacitance-only core by `signoff sim signoff/esker_wake.toml ac noise s11`, the resistance-and-capacitance
extraction by `signoff sim signoff/what_if_rx.toml` (the same cells and benches, lna_core with
parasitics = "rc"), and each variant by `signoff sim signoff/what_if_variant.toml -D variant=NAME`, whose
decks benches/rxnet.py writes from benches/*.sp and spice/esker_wake.sp with only the core's name changed,
on a core netlist it made from one of those two extractions (no netlist edited by hand). The variant
`asis`, the rc netlist through those decks, gives the rc run's NF and gain to the last digit
(3.0570 dB and 18.645 dB at tt); the summary fails when it does not.

**The rc netlist checked before its figures were used.** `benches/rxnet.py check` (build/rx/check.txt): 417
devices in both extractions with the same model, size and net of every terminal; 7663 resistors, none
joining two nets, every piece NET__* reached from its bare net through resistors; 982.9 fF of wiring
capacitance in both. By net: VTAIL 1556, VSS 1335, GP 1276, GN 1275, vcg 593, TAIL 415, SP 224, SN 206,
xn 173, xp 163, VBG 114, DP 97, DN 86, the rest 150. Solved from those resistors (current in and out in
equal shares at the terminals): GP 0.533 and GN 0.521 ohm to the pair's gates (the drawn bench: 0.483 and
0.462), SP 0.195 and SN 0.215 ohm (0.143, 0.164), DP 0.425 and DN 0.434 ohm (0.356, 0.366), TAIL 0.243 ohm
(0.204); XP and XN 1.81 ohm from the pair's drains to the cascodes' sources, VCG 5.44 ohm from the P
cascodes' gates to the N ones', VSS 2.71 ohm from the port to the sources of the tail and replica tail.
Magic's figures run 5 to 35 % above the drawn bench's; which part of the difference is contacts and poly
(which the drawn bench leaves out) was not isolated.

**What the wiring adds.** The rc extraction against the capacitance-only core:

| corner | gain c / rc (dB) | NF c / rc (dB) | S11 c / rc (dB) | code c / rc |
|---|---|---|---|---|
| tt | 18.836 / 18.645 (-0.191) | 2.9486 / 3.0570 (+0.108) | -15.97 / -15.70 | 27 / 46 |
| ss_hot | 16.659 / 16.447 (-0.212) | 3.8254 / 3.9493 (+0.124) | -17.18 / -16.88 | 32 / 49 |

The review's +0.15 and +0.19 dB and 0.44 dB of gain came from run folders edited by hand on an older core
(before the drain, TAIL and crossover redraws); these replace them. The noise bench's split on the rc core
(rfpost now places an rc core's pieces NET__* by their net): the core's resistors' own noise is F-1 0.0286
at tt and 0.0349 at ss_hot (`benches/rxnet.py split`: gate 0.0098, VCG 0.0087, XP and XN 0.0081, source
0.0018, drains 0.0002, every other net under 0.0001 at tt); the rest of the rise in F-1 (0.049 at tt) is the
lower gain, which lifts the shares of the followers, Rsh, the load coils and the mixer by 0.018, and the
pair's and the cascodes' by 0.003.

**Lumped at the ports (DR-34's guard).** The variant `wired` puts the drawn bench's figures (r_gate_ohm
0.4834 on both gates, r_source_ohm 0.164 on both sources: the bench prints no per-side figure yet) in
series between the core's ports and its nets, on the capacitance-only core: NF +0.050 dB at tt and +0.055
dB at ss_hot, gain -0.113 and -0.109 dB. `wired_drains` adds r_drain_ohm 0.3656 at DP and DN: NF +0.0014
and +0.0016 dB more, gain -0.009 and -0.006 dB (in series with a current source, as DR-36 argued). So the
lumped gate and source give less than half of the rc extraction's cost.

**Where the rest lies.** The rc core with the resistors of one net group shorted at a time (`benches/rxnet.py
short`), what each group costs (rc less shorted):

| net group shorted | NF at tt (dB) | NF at ss_hot (dB) | gain at tt (dB) | gain at ss_hot (dB) |
|---|---|---|---|---|
| GP/GN | +0.0405 | +0.0437 | -0.103 | -0.096 |
| SP/SN | +0.0103 | +0.0115 | -0.007 | -0.010 |
| DP/DN | +0.0014 | +0.0016 | -0.009 | -0.007 |
| XP/XN | +0.0469 | +0.0577 | -0.146 | -0.135 |
| VCG | +0.0167 | +0.0209 | +0.058 | +0.011 |
| TAIL | +0.0005 | +0.0005 | -0.001 | -0.001 |
| VBG | 0.0000 | 0.0000 | 0.000 | 0.000 |
| VTAIL, VSS, EN, ENB, RT, RX, REP, VDD | -0.0076 | -0.0120 | +0.014 | +0.022 |
| every net | +0.1084 | +0.1239 | -0.191 | -0.212 |

Shorting every net gives the capacitance-only core's figures to the last digit (2.9486 dB, 18.836 dB, code
27 at tt), so the two extractions differ by the resistors alone. The groups' costs add to 0.109 dB at tt
against the whole 0.108.

Beyond the gate and the source, XP/XN and VCG carry the cost. XP's 1.81 ohm costs NF and 0.146 dB of gain
at tt: its capacitance (the pair's drains, the cascodes' sources and 130 fF of wiring) is of the cascode's
g_mc at 2.44 GHz, so a resistance in series with the cascode's source moves a tenth of the pair's current
into that capacitance. VCG's noise costs NF, while its resistance raises the gain (0.058 dB at tt, 0.011
at ss_hot; shorting VCG lowers it), which was not traced further. The drains, TAIL, VBG and the rest
cost under 0.002 dB each; the last group (VSS and the bias nets) shows a small gain, since shorting it
moves the code back to 27 and the core current from 2.419 to 2.402 mA (below).

**The rc core trims 17 to 24 codes higher.** Codes 27 and 32 on the capacitance-only core, 46 and 49 on the
rc core, at a core current within 0.7 % (2.403 against 2.419 mA at tt). Cause: the core current's way to
the VSS port, 2.71 ohm from the tail's sources (rx_r_vss_tail_ohm), about 6.5 mV of source degeneration
at 2.4 mA that the mirror's diode outside the core does not have; the calibration closes the gap with more
DAC current. The row trim_code (6 to 57) has no margin for this at ss_cold (56 with mismatch on the
capacitance-only core), and the shift is largest there: `signoff sim signoff/what_if_rx.toml ac --corner ss_cold
--samples 0` gives code 61 (core current 2.426 mA, gain 17.417 dB) against 37 on the capacitance-only core
(`signoff sim signoff/esker_wake.toml ac --corner ss_cold --samples 0`, 2.401 mA, 17.643 dB): 24 codes, past
the row's 57 without mismatch, and a sample that trims 19 codes above nominal would run out of the DAC.
The sign-off's capacitance-only benches cannot see it. Not fixed here: VSS's drawing is the layout's, and the sign-off's benches keep
capacitance only.

**The model against both runs.** The model bench of the same run (`make rx-model`, `signoff sim
signoff/esker_wake.toml model --corner tt,ss_hot`) prints what each net's wiring adds to F per ohm a half
(wiring_fm1_per_ohm_NET: gate 0.0384, source 0.0225, XP 0.0106, VCG 0.0039 at tt; 0.0507, 0.0305, 0.0140,
0.0046 at ss_hot), and benches/rxreport.py multiplies them by the figures above and adds them to the
capacitance-only F. On the drawn bench's gate and source figures: NF +0.0488 dB at tt and +0.0528 dB at
ss_hot against the lumped run's +0.0502 and +0.0548. On the rc extraction's gate, source, XP and VCG
figures (half of VCG's P-to-N 5.44 ohm a half): F-1 0.0203, 0.0046, 0.0192, 0.0105 at tt, NF 3.0672 dB
against the rc run's 3.0570 (+0.010 dB), and 3.9512 against 3.9493 dB at ss_hot (+0.002 dB); both within
the issue's 0.02 dB. The model counts VCG's noise and not the gain VCG's resistance adds, which is most of
its 0.010 dB over the run at tt.

**make rx on the landing pads' core (commit b2adff8, `make rx RX_J=6`, 39 min; build/rx/rx.txt, the
datasheet's section "What the drawn wiring adds").** The rc netlist: 417 devices as in the c one, 7979
resistors, 1104.3 fF of wiring in both; solved from its resistors GP 0.407, GN 0.429, SP 0.297, SN
0.302, DP 0.469, DN 0.459, XP and XN 1.815, VCG 5.441 (P to N), TAIL 0.205, VSS to the tail 2.707 ohm.
At tt: gain 18.804 to 18.630 dB (-0.174), NF 3.0003 to 3.0990 dB (+0.099), S11 -14.28 to -14.07 dB; at
ss_hot: 16.521 to 16.305 dB (-0.216), 3.9306 to 4.0540 dB (+0.123). The drawn bench's figures as lumped
resistors: NF +0.053 (tt) and +0.058 dB (ss_hot), gain -0.110 and -0.107 dB; the model's gate and source
terms +0.0515 and +0.0558 dB, within 0.02 dB. By net group at tt: GP/GN +0.033 dB, SP/SN +0.014, XP/XN
+0.048 (gain -0.155 dB), VCG +0.018 (gain +0.050 dB), the drains +0.002, the rest under 0.001 or negative
(VSS and the bias nets, -0.016 dB through the code). The model on the rc figures: 3.1149 against 3.0990
dB at tt (+0.016) and 4.0519 against 4.0540 dB at ss_hot (-0.002), within 0.02 dB. The code: 27 to 47
at tt and 32 to 49 at ss_hot, the VSS drop under the tail as above (signoff/pending, trim_code_rc; ss_cold
was not rerun on this core).

## Model

Figures from `make model CORNER=NAME` (`signoff sim signoff/esker_wake.toml model noise s11 --corner NAME
--samples 0`, extracted core), unless another run is named.

**A hybrid-pi fitted to the core put Cgd level with Cgs.** Cause: the first model of the core was a
hybrid-pi with reciprocal capacitances, gm, gmb, gds and the cascode's inner node (eleven elements,
least squares over the core's admittances at 100 MHz, 1.27 and 2.44 GHz). The core's admittances are
not reciprocal: at 100 MHz the gate's current when the source is driven gives 527 fF, the source's
current when the gate is driven 240 fF (PSP's charge partition), so the fit found Cgs 240 fF and Cgd
230 fF and missed the reverse entries by 60 to 100 % (ss_cold, the core bench's first run). Fix: the
core stays its measured 3 x 3 admittance matrix in the band, interpolated over the tail current; its
hybrid-pi figures (gm, Cgs, C_GG, wT) are read from it for the equations that use them. The gain then
agreed within 0.03 dB at every code (ss_cold).

**The model's noise split gave the pair three times the noise bench's share and the cascodes a
quarter.** Cause: the pair's channel noise was taken to reach the drain through a fixed cascode gain
alpha = Y_DG(2.44 GHz)/Y_DG(100 MHz) measured with the ports shorted. In the LNA the gate's resonant
network loads the pair's drain through Cgd, so the share of a current at XP that reaches D depends on
what hangs on the ports (ss_cold: pair 0.244 of F-1 against the bench's 0.096, cascodes 0.040 against
0.165). Fix: the core's bench brings XP and XN out as ports of a copy of the run's own core
(lna_core_x), injects a current there, and reads where it leaves at G, S and D with the ports shorted
(its Norton transfer T); the pair's noise, its third-order current and the cascodes' noise enter the
half circuit through T. At ss_cold the split became pair 0.095, cascodes 0.144 (bench 0.096, 0.165).

**The model's induced gate noise is eight times PSP's.** Zhou's long-channel estimate (delta = 2
gamma, gg = w^2 Cgs^2/(5 gm), correlation 0.395 j, sections 2.6 and 2.7) gives 0.18 of F-1 at ss_cold;
the noise bench measures the pair's induced gate noise (its _igig terms) at 0.021. Not fixed: the
model keeps the thesis's estimate, as the specification asks, and its NF is higher than the bench's
by about this term (2.65 against 2.30 dB at ss_cold). The datasheet gives both.

**The drain wiring counted as noise in series with the load.** The model's first count of the drawn
core's wiring put the drain's 9.6 ohm in series with the load coil: wiring_fm1 0.46 to 0.90 and the
"NF optimism" 1.0 to 1.3 dB at the five corners (model bench in the sign-off run of this issue). Cause:
the drain wiring lies between the cascodes' drains, a current source, and the port DP; a noise voltage
in series with a current source changes no current, so it reaches DP only through the cascodes' output
conductance and drain capacitance. Fix: the model counts the gate and the source wiring (a noise voltage
in series with the gate coil and with the degeneration coil) and leaves the drain's out: wiring_fm1
0.0144 and NF optimism 0.036 dB at tt (`signoff sim signoff/esker_wake.toml model --corner tt --samples 0`).

**The wiring counted as noise alone missed half of its cost (review DR-34).** The model's first wiring
terms (wiring_gate, wiring_source) added the drawn gate and source resistances' noise to F and nothing
else: +0.036 dB at tt, while the lumped run of `make rx` (variant wired) gives +0.050 dB and the rc
extraction +0.108 dB. Cause: the gate's and the source's resistance also cost the match and the gain
(-0.113 dB at tt in the lumped run), which lifts every later block's share; and the rc extraction puts
half of the cost on nets the model did not count, XP and VCG (the design notes, Layout, "The wiring's
whole cost"). Fix (model/lna.py): with with_gate_r the gate's R/(12N^2) and wiring and the source's wiring
stand in the half circuit in series with the gate coil and the degeneration coil (half_circuit_y's
series), so their loss counts; a resistance R_x in XP scales the pair's current that reaches D by
1/(1 + g_mc R_x (1 - T_D)) (xp_kappa: the core's bench measures T_D, the cascode's share against XP's
capacitance); XP's and VCG's noise enter as a voltage at the cascode's source or gate, the cascodes' own
noise place with S = g_mc^2 4kT R (wiring_noise), with g_mc from the cascodes' measured noise and the
pair's gamma (cascode_gm: 15.9 mS at tt, 15.1 mS at ss_hot, an upper bound, since that noise holds their
induced gate noise too). tests/test_model.py checks the gate term and the gain against a resistor drawn
into the nodal solve. The model bench prints each net's cost per ohm (wiring_fm1_per_ohm_NET) for make
rx; its own NF optimism takes the drawn bench's gate and source figures as before, now with their loss:
0.058 dB at tt and 0.063 dB at ss_hot (was 0.036 at tt), gain_err_db unchanged (0.0136 at tt, 0.0170 at
ss_hot). The agreement with the runs is under Layout.

## OpenROAD flow of sar_cal

Figures from `make flow` (flow/flow.sh: the kit's stock ORFS flow, platform ihp-sg13g2, two cores),
unless another run is named.

**The latch copy of the synchroniser lost its clear under read_slang.** Cause: yosys' read_slang turns
each of the five always_latch blocks (cleared while EN is low, DR-14) into a latch without a clear whose
gate and data carry EN as logic, and the platform's latch map (cells_latch.v) has only latches without
a reset pin, so EN would have reached the latches' gates. Fix: the flow reads the RTL with yosys' own
SystemVerilog reader (SYNTH_HDL_FRONTEND left empty), which infers four of the latches with an
active-low clear; the map leaves them, and the flow's dfflibmap step puts them on sg13g2_dlhrq_1 and
sg13g2_dllrq_1 with EN on RESET_B (1_2_yosys.v). A latch map of the project's own with those two
latches gave the same netlist, so the flow keeps the platform's; it needed `override`, since the
platform's config.mk sets LATCH_MAP_FILE with '=' after the design's configuration is read. The fifth
latch, en_m1, whose data is the constant 1, is still inferred without a clear: sg13g2_dllrq_1 with
RESET_B tied high, GATE_N = EN AND CLK and D = EN. That clears it while EN is low. Where EN rises while
CLK is high, the latch may take the 1 at once instead of on CLK falling, and the latch copy then
releases a cycle early; the release is the AND with the flops' copy, which still sets it, as the RTL's
header says. The RTL is unchanged.

**The timing query read two slow Liberty files.** Cause: the first script found the corner's Liberty
by the pattern sg13g2_stdcell_slow_*.lib, which matches the 1.08 V and the 1.35 V files, and
read_liberty stopped. Fix: the script asks the flow for SLOW_LIB_FILES and FAST_LIB_FILES
(`make print-VAR`), so the query loads exactly the Liberty that the flow repaired against.

**The timing query timed the routed block without its wires.** Cause: extract_parasitics alone
leaves OpenSTA without the extracted parasitics; the first query gave a setup slack of 8.535 ns at the
slow corner, 0.24 ns more than the flow's own final report (8.29 ns), with the clock buffers' and the
flops' delays 6 to 50 % short. Fix: the query writes the extraction as SPEF and reads it back, as the
flow's final report does, and logs report_parasitic_annotation (every driver annotated but the three
clock-tree dummy loads, which drive nothing); setup slack 8.29 ns, as the flow reports.

**The flow wrote into HOME.** Cause: yosys keeps a command history (~/.local/state/yosys) and KLayout
a settings folder (~/.klayout), and OpenROAD's offscreen report images need a Qt runtime folder
(XDG_RUNTIME_DIR, else /tmp/runtime-root). Fix: the script points HOME and XDG_RUNTIME_DIR under
build/flow, so a run with an empty (or unset) HOME writes nothing outside build/flow; $FLOW_HOME and
$PDK_ROOT are unchanged after a run.

**Routing tracks on the cells' grid slowed the detailed router.** Tried: tracks of 0.48 um in x and
0.42 um in y on Metal1 to Metal5 (the tech LEF's pitches; the platform puts 0.42 on the vertical
layers and 0.48 on the horizontal ones) with a global-routing layer adjustment of 0.3. The detailed
router then spent 2.5 minutes on two Metal3 spacing violations ("stubborn tiles" passes of about 30 s
each) before it cleared them; the flow took 196 s, and 215 s with the tracks alone, against about
100 s with the platform's tracks and adjustment (adjustment alone 112 s). Fix: the platform's tracks
and adjustment are kept; routing ends with no violation in about 40 s.
