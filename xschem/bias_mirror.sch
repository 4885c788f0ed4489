v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: base current from IREF through a sampled reference (attempt 2, DR-18, DR-31; VPB from the whole base and the sample's close delayed, attempt 3), VPB for the DAC, the tail diode at VTAIL, the VBG branch from the trimmed current} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IDAC}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VTAIL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VBG}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VPB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=IREF}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=CMP_EN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
T {The base is a ratio of matched rppd times IREF: an OTA holds X, the foot of Rb (three of Rref's 2u/12.8u units), at the held copy REFH of V(IREF) = VDD - IREF Rref, so base = (2/3) IREF whatever VDD, Vth or the rppd's sheet (DR-18). Its reference is kick-free by sampling: the StrongARM kicks IREF's node by +95 mV after CLK rise and -43 mV after CLK fall (DR-31), but only while CMP_EN is high; MSW samples V(IREF) onto CH while CMP_EN is low (the hold, when the comparator sits reset and IREF's node is clean, then after DONE, once the comparator's kick at its disable has died out, and in power-down) and is open during the search, so the base holds still while the SAR decides and tracks VDD and IREF again after DONE. A filter far below the 10 MHz clock could not settle the 250 mV step of IREF's node at EN within the hold, and a second rppd string would need a copy of IREF, whose mirror would add a Vsg to the comparator's node or its mismatch to the trim (DR-28); the comparator's reference node stays VDD - IREF Rref, only a gate and an open switch hang on it.} -400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {sample switch, gate SWG (CMP_EN, its fall delayed below): on while CMP_EN is low (sar_cal's HALF and CMP_EN: low in the hold, from 45 to 102 ns after DONE and in power-down), open while the comparator clocks; the minimum PMOS, near 10 kohm at V(IREF) ~ 0.95 V: tau ~ 20 ns with CH; its channel and overlap charge at opening (~1 fC) move REFH by ~0.5 mV, 0.2 % of the base, during the search only} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CH model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=REFH}
T {2 pF MIM hold capacitor, referred to VDD as IREF's node is, so REFH = VDD - (held drop) moves with VDD during the search as V(IREF) would; it holds 0.6 us of search (junction leakage of MSW's drain, fA)} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB1 w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 430 0 0 {name=l8 sig_type=std_logic lab=XB1}
T {Rb: three units as Rref's (2u x 12.8u, ~1.66 kohm each), drawn beside Rref's units; base = V(Rref)/Rb = (2/3) IREF = 50 uA} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB2 w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l9 sig_type=std_logic lab=XB1}
C {lab_pin.sym} 0 630 0 0 {name=l10 sig_type=std_logic lab=XB2}
T {Rb, second unit} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB3 w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l11 sig_type=std_logic lab=XB2}
C {lab_pin.sym} 0 830 0 0 {name=l12 sig_type=std_logic lab=X}
T {Rb, third unit} 70 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MA l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l13 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 1000 0 0 {name=l14 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 20 1030 0 1 {name=l15 sig_type=std_logic lab=TO}
C {lab_pin.sym} 20 1000 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {OTA input at the reference, on the diode side; 2u/8u (16 um2) for a low offset (the offset moves the base, which the SAR trims: untrimmed spread only); inputs ~0.95 V keep the tail above its Vdsat} 70 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l17 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 1200 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l19 sig_type=std_logic lab=TO}
C {lab_pin.sym} 20 1200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {OTA input at X, on the output side: X high (too little base) pulls OA down, which turns MCS on harder} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l21 sig_type=std_logic lab=TO}
C {lab_pin.sym} -20 1400 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {OTA tail at Vgs = EN, ~10 uA (6 to 18 uA over the corners); off in power-down} 70 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MLA l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l26 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 1630 0 1 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 1600 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS mirror load, 32u/1u: wide for a low Vsg, so OA sits near VDD - 0.3 V where MCS needs it} 70 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MLB l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l30 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 1830 0 1 {name=l31 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 1800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {as MLA} 70 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l34 sig_type=std_logic lab=OA}
T {0.6 pF MIM at the OTA's output to VDD: the loop's dominant pole; ND (1/gm of MND) and X (Rb) are the poles above it} 970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MOU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=OA}
C {lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {pulls OA to VDD when EN is low: MCS off in power-down} 970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MCS l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l40 sig_type=std_logic lab=OA}
C {lab_pin.sym} 920 430 0 1 {name=l41 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 400 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {common-source second stage, its gate referred to VDD like the OTA's output (an NMOS driven from OA went into triode, attempt 1); carries the base into MND} 970 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MND l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l43 sig_type=std_logic lab=ND}
C {lab_pin.sym} 880 600 0 0 {name=l44 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 630 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {NMOS diode of the base; 20u/4u for matching with MNP and MNV} 970 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNP l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 800 0 0 {name=l48 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 830 0 1 {name=l49 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {pass device: sinks Rb's current from X, closing the loop} 970 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l51 sig_type=std_logic lab=SP}
C {lab_pin.sym} 880 1000 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 1030 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {source switch (EN) under MNP: the kit's long NMOS leaks 136 to 145 nA at Vgs = 0 with VDD on its drain at ff_hot, so it is stacked under an off switch; minimum length, as the kit's NMOS leaks least per um there (1.8 nA/um at ff_hot against 12.8 at 0.5u): the stack leaks 1.6 nA, where 4u/0.5u leaked 22 nA; ~30 mV at 50 uA} 970 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNV l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l55 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 880 1200 0 0 {name=l56 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 1230 0 1 {name=l57 sig_type=std_logic lab=SV}
C {lab_pin.sym} 920 1200 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {as MNP (20u/4u): sinks the whole base from the VPB diode, so VPB slews at the base's 48 uA (at base/2 into twice the units VPB settled 0.25 to 0.37 us after EN, late for the hold); the DAC's unit is base/125, one LSB ~ 0.52 % of T (DR-23)} 970 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MSV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l59 sig_type=std_logic lab=SV}
C {lab_pin.sym} 880 1400 0 0 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 1430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {source switch under MNV, as MSP at the same current, so MNV sees MNP's source drop} 970 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP0 l=4u w=75u ng=125 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l64 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1820 30 0 1 {name=l65 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1820 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {VPB diode: 125 units of 0.6u/4u (the DAC's unit) at the base ~ 48 uA, one LSB a unit; VPB from the base alone (DR-2); about 370 units on VPB (diode, base copy, DAC), as the release's 377 at 53 uA} 1870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l68 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 230 0 1 {name=l69 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1820 200 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {pulls VPB to VDD when EN is low: every PMOS of the mirror and the DAC off} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPB l=4u w=106.8u ng=178 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l72 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1820 430 0 1 {name=l73 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1820 400 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {base copy: 178 units, 178 LSB, so I = LSB (178 + code + 1/2), as with 356 units at base/250 before VPB took the whole base; with 172.5 LSB the wake transient's codes on the extracted core were 33 (tt), 39 (ss_hot) and 45 (ss_cold) without mismatch and 32 to 44 over 8 samples at tt; 11 more units move them down by 5.5 codes, centred in 0..63 (DR-23)} 1870 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RT w=1u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l75 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1800 630 0 0 {name=l76 sig_type=std_logic lab=VTAIL}
T {~2.1 kohm: keeps the DAC's steps off the 37 tail gates (~7 pF); VTAIL = V(IDAC) at DC} 1870 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MD l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l77 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1780 800 0 0 {name=l78 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1820 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {the diode: one tail unit, 20u/1u as the core's 32 and the replica's 4, carries base + DAC = T after the trim} 1870 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MX l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l81 sig_type=std_logic lab=VXD}
C {lab_pin.sym} 1780 1000 0 0 {name=l82 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1820 1030 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {one more tail unit: copies the trimmed unit current T for the VBG branch} 1870 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MXS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l85 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 1780 1200 0 0 {name=l86 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 1230 0 1 {name=l87 sig_type=std_logic lab=VXD}
C {lab_pin.sym} 1820 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {opens MX's drain when EN is low: with VPX pulled to VDD, the 20u/1u MX alone leaked 0.32 uA at ff_hot (pd bench); 8u/0.13u: the stack leaks 22 nA at ff_hot (16u: 39 nA), which pays for the servo's own leakage (the bias_mirror's share no higher than the release's); drops ~70 mV at T at ss_cold (4u dropped 146 mV there, and MX, at L = 1u, lost 5 % of its current through its lower Vds)} 1870 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPX l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l90 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 2720 30 0 1 {name=l91 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 2720 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {PMOS diode of T; 2 x MPG; 32u/0.5u for a low Vdsat, as MPG} 2770 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MPXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 200 0 0 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 230 0 1 {name=l95 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 2720 200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {pulls VPX to VDD when EN is low} 2770 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MPG l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 400 0 0 {name=l98 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 2720 430 0 1 {name=l99 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2720 400 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {VBG branch: T/2, from the trimmed current, not the base, so the tail Vds does not follow the base's spread; 16u/0.5u: at 8u its vds - vdsat was 57 mV at ss_hot (DR-12)} 2770 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MG l=0.13u w=12.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l101 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2680 600 0 0 {name=l102 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 2720 630 0 1 {name=l103 sig_type=std_logic lab=SG}
C {lab_pin.sym} 2720 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {VBG diode: half a pair unit (2 of its 4 fingers of 6.25u) at T/2, the pair's own current density, so Vgs(MG) = Vgs(pair)} 2770 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RG w=1u l=31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 0 {name=l105 sig_type=std_logic lab=SG}
C {lab_pin.sym} 2700 830 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {~8.5 kohm: tail Vds = (T/2) RG ~ 0.32 V at tt, the tail's vds - vdsat at least 50 mV at five corners (headroom bench, DR-9, DR-12); VBG settles its 2 x 1.5 pF of Cc through Rb within the hold} 2770 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MDP l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l201 sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 3620 30 0 1 {name=l202 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 0 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {delayed close of MSW: a starved inverter, ~1 uA, charges CD when CMP_EN falls (at DONE), so SWG falls 45 to 102 ns later (68 ns at tt), after the comparator's kick at its disable (65 to 130 mV on IREF's node, e-folding with Rref x 2 pF ~ 7 ns; bench done_close); closing at DONE passed part of that kick to REFH and dipped the core current by about 3 % (design notes, Calibration)} 3670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l204 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3580 200 0 0 {name=l205 sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 3620 230 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 200 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {discharges CD within a few ns when CMP_EN rises, so MSW opens before the comparator's first clock} 3670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CD model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l208 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3600 430 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {~0.22 pF: with MDP's ~1 uA, NB reaches the inverter's threshold 68 ns after CMP_EN falls at tt (bench done_close)} 3670 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 600 0 0 {name=l211 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 630 0 1 {name=l212 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 3620 600 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {inverter NB to SWG, minimum size: its crowbar current on NB's slow rise lasts tens of ns only} 3670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l214 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 3580 800 0 0 {name=l215 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 830 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {as MGP} 3670 760 0 0 0.2 0.2 {}
