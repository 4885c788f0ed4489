v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_comparator: Rrep and Rref = 4 Rrep to VDD, StrongARM clocked by not CLK and CMP_EN and EN, SR latch} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=REP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=IREF}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=CMP_EN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=CMP}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
T {CMP = 1 when V(REP) < V(IREF): the replica's current is above 4 x IREF (its target). Evaluates while CLK is low (DR-1), resets while CLK is high; off outside the search and with EN low (DR-7)} -400 -600 0 0 0.25 0.25 {}
T {Rrep, Rref: four equal rppd units of ~1.66 kohm (2u x 12.8u), two in parallel for Rrep (830 ohm), two in series for Rref (3.32 kohm), drawn ABBA; 250 mV across each at the target (DR-6: never switched)} -400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREP[1:2] w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=REP}
T {Rrep: units A, in parallel} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RREF1 w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l12 sig_type=std_logic lab=RM}
T {Rref: units B, in series} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RREF2 w=2u l=12.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 sig_type=std_logic lab=RM}
C {lab_pin.sym} 0 430 0 0 {name=l14 sig_type=std_logic lab=IREF}
T {Rref: second B unit} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CKR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l16 sig_type=std_logic lab=REP}
T {2 pF MIM on REP: with CKI, REP and IREF look alike at the StrongARM's edges, so its kickback (~0.1 pC through the input pair's Cgs, Cgd) is common-mode and not an offset of the 4:1 source resistances; tau 1.7 ns} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CKI model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l18 sig_type=std_logic lab=IREF}
T {2 pF on IREF, as CKR; tau 6.6 ns with Rref, settled well within the 50 ns of a bit} 70 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l19 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 1000 0 0 {name=l20 sig_type=std_logic lab=REP}
C {lab_pin.sym} 20 1030 0 1 {name=l21 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 1000 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {input pair: WL = 32 um2 (0.6 mV sigma alone); W/L 32 on a starved tail keeps it near moderate inversion, so its gain ahead of the latch divides the latch's offset; whole offset 2.4 mV rms over 8 mismatch samples at tt, budget 1.25 mV} 70 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l23 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 1200 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1230 0 1 {name=l25 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 1200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {as M1} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l27 sig_type=std_logic lab=TL}
C {lab_pin.sym} -20 1400 0 0 {name=l28 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 20 1430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {clocked tail, 1u/1u: starves the pair so that it integrates longer before the latch (decision within a few ns of the 50 ns given)} 70 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l31 sig_type=std_logic lab=OP}
C {lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=ON}
C {lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {NMOS latch pair, WL 16 um2: its offset (0.8 mV) is divided by the pair's gain} 970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=ON}
C {lab_pin.sym} 880 200 0 0 {name=l36 sig_type=std_logic lab=OP}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {as M3} 970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l40 sig_type=std_logic lab=ON}
C {lab_pin.sym} 920 430 0 1 {name=l41 sig_type=std_logic lab=OP}
C {lab_pin.sym} 920 400 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {PMOS latch pair, as M3} 970 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l44 sig_type=std_logic lab=OP}
C {lab_pin.sym} 920 630 0 1 {name=l45 sig_type=std_logic lab=ON}
C {lab_pin.sym} 920 600 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {as M5} 970 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l48 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 920 830 0 1 {name=l49 sig_type=std_logic lab=OP}
C {lab_pin.sym} 920 800 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {reset of the outputs and the internal nodes while PHI is low} 970 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l52 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 920 1030 0 1 {name=l53 sig_type=std_logic lab=ON}
C {lab_pin.sym} 920 1000 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {as M7} 970 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l56 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 920 1230 0 1 {name=l57 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920 1200 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {as M7} 970 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l60 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 920 1430 0 1 {name=l61 sig_type=std_logic lab=X2}
C {lab_pin.sym} 920 1400 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {as M7} 970 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l64 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1820 30 0 1 {name=l65 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1820 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {output inverters: keep the latch's switching off OP and ON (fed back through its gates it made the StrongARM decide by the latch's last state)} 1870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l67 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1780 200 0 0 {name=l68 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1820 230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l72 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1820 430 0 1 {name=l73 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1820 400 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {as MB1} 1870 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l75 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1780 600 0 0 {name=l76 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1820 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=ML1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l80 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1820 830 0 1 {name=l81 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1820 800 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {NOR latch: Q = NOR(OPB, QB, ENB), QB = NOR(ONB, Q); set when ON falls, reset when OP falls, holds while both are high (reset phase); EN low clears it (CMP = 0), so it never idles metastable} 1870 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l83 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1780 1000 0 0 {name=l84 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 1030 0 1 {name=l85 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1820 1000 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=ML3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l87 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1780 1200 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 1230 0 1 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 1200 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l91 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 1400 0 0 {name=l92 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1820 1430 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2680 0 0 0 {name=l96 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 30 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2680 200 0 0 {name=l100 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=ML7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 400 0 0 {name=l104 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2720 430 0 1 {name=l105 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2720 400 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=ML8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l107 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2680 600 0 0 {name=l108 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 630 0 1 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 600 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2680 800 0 0 {name=l112 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2720 830 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 800 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l115 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2680 1000 0 0 {name=l116 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 1030 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1000 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1200 0 0 {name=l120 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 1230 0 1 {name=l121 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 1200 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {EN inverter} 2770 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l123 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2680 1400 0 0 {name=l124 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 1430 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1400 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l128 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3620 30 0 1 {name=l129 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3620 0 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {output buffer, two inverters} 3670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l131 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3580 200 0 0 {name=l132 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3620 230 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 400 0 0 {name=l136 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3620 430 0 1 {name=l137 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3620 400 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l139 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3580 600 0 0 {name=l140 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3620 630 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 600 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 800 0 0 {name=l144 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3620 830 0 1 {name=l145 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3620 800 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {clock gate: PHI = not CLK and CMP_EN and EN (NAND3, then an inverter)} 3670 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l147 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3580 1000 0 0 {name=l148 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3620 1030 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1000 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 1200 0 0 {name=l152 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3620 1230 0 1 {name=l153 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 3620 1200 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 1400 0 0 {name=l156 sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 3620 1430 0 1 {name=l157 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 3620 1400 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l160 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 30 0 1 {name=l161 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 4520 0 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=MC6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l163 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 4480 200 0 0 {name=l164 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 4520 230 0 1 {name=l165 sig_type=std_logic lab=C1}
C {lab_pin.sym} 4520 200 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MC7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l167 sig_type=std_logic lab=C1}
C {lab_pin.sym} 4480 400 0 0 {name=l168 sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 4520 430 0 1 {name=l169 sig_type=std_logic lab=C2}
C {lab_pin.sym} 4520 400 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=MC8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l171 sig_type=std_logic lab=C2}
C {lab_pin.sym} 4480 600 0 0 {name=l172 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 630 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 600 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 800 0 0 {name=MC9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 770 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 800 0 0 {name=l176 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 4520 830 0 1 {name=l177 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 4520 800 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {drives the tail and four reset devices} 4570 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1000 0 0 {name=MC10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=l179 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 4480 1000 0 0 {name=l180 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 4520 1030 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 1000 0 1 {name=l182 sig_type=std_logic lab=VSS}
