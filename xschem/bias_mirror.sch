v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: base current, VPB for the DAC, the tail diode at VTAIL, the VBG branch from the trimmed current} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IDAC}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VTAIL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VBG}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VPB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=75u ng=125 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {reference diode: 125 units of 0.6u/4u (the DAC's unit), near weak inversion so Vsg ~ 0.61 V moves little; VPB from the base alone (DR-2)} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB w=1u l=43.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l12 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=NB}
T {Rb ~ 11 kohm rppd: base current (VDD - Vsg)/Rb ~ 53 uA at tt; ~6 pF of PMOS gates on VPB settle in < 0.15 us at this current (start within the hold, DR-3); s = 0.79 to 1.27 over the corners (rppd spread, VDD, Vth), no start-up loop; l = 43.8u centres the calibrated codes in the DAC's range with the 20u/1u tail units (6 at ff_hot to 56 at ss_cold without mismatch, headroom bench)} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {opens the reference branch when EN is low (DR-7)} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 600 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {pulls VPB to VDD when EN is low: every PMOS of the mirror and the DAC off} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB l=4u w=75u ng=125 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 830 0 1 {name=l24 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 800 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {base copy: 125 units, 1:1 with the reference, 0.72 T s with T = 75 uA (s = 0.95 at tt)} 70 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RT w=1u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l26 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 0 1030 0 0 {name=l27 sig_type=std_logic lab=VTAIL}
T {~2.1 kohm: keeps the DAC's steps off the 37 tail gates (~7 pF); VTAIL = V(IDAC) at DC} 70 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MD l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l28 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} -20 1200 0 0 {name=l29 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 1230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {the diode: one tail unit, 20u/1u as the core's 32 and the replica's 4, carries base + DAC = T after the trim} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MX l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l32 sig_type=std_logic lab=VXD}
C {lab_pin.sym} -20 1400 0 0 {name=l33 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 1430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {one more tail unit: copies the trimmed unit current T for the VBG branch} 70 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MXS l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l56 sig_type=std_logic lab=VPX}
C {lab_pin.sym} -20 1600 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1630 0 1 {name=l58 sig_type=std_logic lab=VXD}
C {lab_pin.sym} 20 1600 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {opens MX's drain when EN is low: with VPX pulled to VDD, the 20u/1u MX alone leaked 0.32 uA at ff_hot (pd bench); 16u/0.13u: drops ~35 mV at T at ss_cold (4u dropped 146 mV there, and MX, at L = 1u, lost 5 % of its current through its lower Vds)} 70 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPX l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l37 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 920 30 0 1 {name=l38 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 920 0 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {PMOS diode of T; 2 x MPG; 32u/0.5u for a low Vdsat, as MPG} 970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 230 0 1 {name=l42 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 920 200 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {pulls VPX to VDD when EN is low} 970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPG l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l45 sig_type=std_logic lab=VPX}
C {lab_pin.sym} 920 430 0 1 {name=l46 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 920 400 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {VBG branch: T/2, from the trimmed current, not the base, so the tail Vds does not follow the base's spread s; 16u/0.5u: at 8u its vds - vdsat was 57 mV at ss_hot (DR-12)} 970 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MG l=0.13u w=12.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l48 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 880 600 0 0 {name=l49 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 920 630 0 1 {name=l50 sig_type=std_logic lab=SG}
C {lab_pin.sym} 920 600 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {VBG diode: half a pair unit (2 of its 4 fingers of 6.25u) at T/2, the pair's own current density, so Vgs(MG) = Vgs(pair)} 970 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RG w=1u l=31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l52 sig_type=std_logic lab=SG}
C {lab_pin.sym} 900 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {~8.5 kohm: tail Vds = (T/2) RG ~ 0.32 V at tt, the tail's vds - vdsat at least 50 mV at five corners (headroom bench, DR-9, DR-12); VBG settles its 2 x 1.5 pF of Cc through Rb within the hold} 970 760 0 0 0.2 0.2 {}
