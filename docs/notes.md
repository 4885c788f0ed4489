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

**The input capacitance still rises by 53 fF once extracted (not fixed here).** 446 fF on the schematic,
499 fF extracted at tt (490 at ss_hot, 516 at ff_cold): GP's wiring is 58.6 fF, of which about 40 fF
lies in the devices' own drawing in the kit's Magic extraction (poly to the contact stripes, the poly
heads of the double gate contacts, the straps over the fingers). The input match (Lg 9.2 nH with Cc
1.5 pF) has to be tuned against the extracted core.

**A supply strap over one gate bus adds only about 2 fF.** Cause: metal5 over metal4 is 67 aF/um2 here,
and a gate bus is 0.8 um wide; a first limit of 2 fF on |Cin(GP) - Cin(GN)| would have let a 3.3 um
strap over GP's bus pass (2.0 fF). Fix: the drawn sides differ by 0.16 to 0.23 fF (the crossover of
GP and GN), so the row's limit is 1 fF, and the planted strap fails it at all three corners.

**Magic loaded a stale cell.** Cause: `load NAME -force` reads NAME.mag when one exists, and a saved
.mag references generated device cells that were never saved; `gds write` then stopped with an I/O
error and left an empty GDS. Fix: the script writes the GDS only, never a .mag.
