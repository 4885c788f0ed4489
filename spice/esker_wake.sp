* esker_wake: analog top of the duty-cycled 2.44 GHz differential LNA (hand-written; leaf cells are the
* xschem schematics, netlisted by make into build/netlist/). The coils stay outside the drawn core.
*
* Ports: RFINP RFINN   differential RF input pins (100 ohm differential source)
*        OUTP OUTN     buffered outputs, each into the mixer input (200 fF || 1 kohm in the benches)
*        EN            enable, active high (asynchronous; the analog turns on at once). EN must rise
*                      after VDD and VDDLNA are within 1.14 to 1.26 V. A search that runs while the
*                      supplies ramp trims the bias wrongly, and its code holds until EN falls.
*        CLK           10 MHz calibration clock; the comparator evaluates on its falling edge
*        IREF          reference current pin: the SoC sinks 75 uA from it while EN is high; the comparator's
*                      reference (VDD - IREF Rref) and, sampled while CMP_EN is low, the base's (bias_mirror).
*                      IREF must carry its 75 uA before CMP_EN rises on the fourth CLK rising edge after
*                      EN (0.3 us at 10 MHz): the base current holds its sample of IREF from then until
*                      DONE. A reference that settles later fails the trim.
*        CMP           comparator decision, 1 = replica current above target
*        CMP_EN HALF B5..B0   from the calibration logic (sar_cal)
*        REP           replica drain (kept as a pin so benches read it on the extracted core too)
*        VDDLNA        the load transformer's centre tap: the core current is this pin's current alone.
*                      VDDLNA, VDD and VSS must be AC grounds at 2.4 GHz at the core, VDDLNA through
*                      on-die decoupling at the load's centre tap: every row is measured with ideal
*                      supplies, and the common-mode rejection fails through an undecoupled supply lead.
*        VDD VSS       1.2 V supply and ground
*
* Sizes of the passives that live here (see the architecture, budgets):
*   Lg = 8.5 nH a side (Q 30): with Ls(1+k) it resonates Cc (1.5 pF) in series with the pair's input
*     capacitance at 2.44 GHz. The extracted core adds ~50 fF a gate (wiring, contact heads, Cgd to the
*     drain bus): with 9.2 nH, tuned on the schematic, the match moved to 2.35 GHz and S11 at tt rose
*     from -21 to -14 dB in the band (s11 bench); 8.5 nH re-centres it on the extracted core.
*   Degeneration transformer: 0.7 nH a coil, k = 0.5, so Ls(1+k) = 1.05 nH a side; with the pair's
*     omega_T ~ 48e9 rad/s, Re Zin = omega_T*Ls(1+k) ~ 45-50 ohm a side.
*   Load transformer: 1.0 nH a coil, k = 0.7, so 2L(1+k) = 3.4 nH differential with ~2.7 pF a side.
.subckt esker_wake RFINP RFINN OUTP OUTN EN CLK IREF CMP CMP_EN HALF B5 B4 B3 B2 B1 B0 REP VDDLNA VDD VSS
xrfin RFINP RFINN GP0 GN0 VBG VSS rf_input
xlgp GP0 GP coil l=8.5n q=30
xlgn GN0 GN coil l=8.5n q=30
xcore GP GN SP SN TAIL DP DN VBG VTAIL REP EN VDD VSS lna_core
xdeg SP TAIL SN xfmr l=0.7n k=0.5 q=10
xload DP VDDLNA DN xfmr l=1.0n k=0.7 q=10
xpas DP DN TAIL VSS core_passives
xbufp DP OUTP EN VDD VSS sf_buffer
xbufn DN OUTN EN VDD VSS sf_buffer
xbias IDAC VTAIL VBG VPB IREF CMP_EN EN VDD VSS bias_mirror
xdac B5 B4 B3 B2 B1 B0 HALF VPB IDAC EN VDD VSS idac6
xcmp REP IREF CLK CMP_EN EN CMP VDD VSS cal_comparator
.ends esker_wake
