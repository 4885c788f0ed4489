v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac6: binary PMOS current-steering DAC into IDAC; with bias_mirror's base copy, I = LSB (178 + code), LSB = base/125 (0.52 % of T at tt), one unit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=B5}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=B4}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=B3}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=B2}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=B1}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=B0}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=HALF}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VPB}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=IDAC}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=EN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p12 lab=VSS}
T {unit: 0.6u/4u PMOS at VPB, base/125 ~ 0.39 uA at tt (bias_mirror's VPB diode is 125 units at the base); the base copy is 178 units, so one LSB is 1 unit (base/125, 0.52 % of T) and the half-LSB a 0.6u/8u device: I = LSB (178 + code + 1/2) after the search, T s' (0.92 + 0.0052 code) with s' = base / (0.645 T); the base, (2/3) IREF, spreads little, so the codes centre in 0..63 (DR-23; figures in the design notes, Calibration); the release's LSB was 1.15 % of T for a base spread of -30 %/+35 %} -400 -600 0 0 0.25 0.25 {}
T {each bit: its units steer into IDAC when the bit and EN are high, into VSS otherwise; the units always conduct, so VPB does not move with the code (monotonic, no glitch on the base)} -400 -600 0 0 0.25 0.25 {}
T {HALF: the half-LSB unit is in IDAC when HALF is low and in VSS during the search, so the search compares code + 0 and the result carries code + 1/2 (round to nearest, DR-2)} -400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU5 l=4u w=19.2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=D5}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {bit 5: 32 units} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MU4 l=4u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {bit 4: 16 units} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MU3 l=4u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {bit 3: 8 units} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MU2 l=4u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {bit 2: 4 units} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MU1 l=4u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {bit 1: 2 units} 70 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MU0 l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l34 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 1030 0 1 {name=l35 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {bit 0: 1 unit (one LSB)} 70 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MUH l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l38 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 1230 0 1 {name=l39 sig_type=std_logic lab=DH}
C {lab_pin.sym} 20 1200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {half-LSB: a unit of twice the length (0.6u/8u), half a unit's current} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l41 sig_type=std_logic lab=D5}
C {lab_pin.sym} -20 1400 0 0 {name=l42 sig_type=std_logic lab=G5}
C {lab_pin.sym} 20 1430 0 1 {name=l43 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 1400 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {steer to IDAC (gate NAND(B5, EN)); 2u/0.13u, at most 12 uA (bit 5), where the release's 28 uA dropped < 20 mV} 70 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 sig_type=std_logic lab=D4}
C {lab_pin.sym} 880 0 0 0 {name=l46 sig_type=std_logic lab=G4}
C {lab_pin.sym} 920 30 0 1 {name=l47 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {as MS5} 970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l49 sig_type=std_logic lab=D3}
C {lab_pin.sym} 880 200 0 0 {name=l50 sig_type=std_logic lab=G3}
C {lab_pin.sym} 920 230 0 1 {name=l51 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {as MS5} 970 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l53 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 400 0 0 {name=l54 sig_type=std_logic lab=G2}
C {lab_pin.sym} 920 430 0 1 {name=l55 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as MS5} 970 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l57 sig_type=std_logic lab=D1}
C {lab_pin.sym} 880 600 0 0 {name=l58 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 630 0 1 {name=l59 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as MS5} 970 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l61 sig_type=std_logic lab=D0}
C {lab_pin.sym} 880 800 0 0 {name=l62 sig_type=std_logic lab=G0}
C {lab_pin.sym} 920 830 0 1 {name=l63 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 800 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as MS5} 970 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MSH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l65 sig_type=std_logic lab=DH}
C {lab_pin.sym} 880 1000 0 0 {name=l66 sig_type=std_logic lab=GH}
C {lab_pin.sym} 920 1030 0 1 {name=l67 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 920 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {half unit to IDAC (gate NAND(not HALF, EN))} 970 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MX5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l69 sig_type=std_logic lab=D5}
C {lab_pin.sym} 880 1200 0 0 {name=l70 sig_type=std_logic lab=B5}
C {lab_pin.sym} 920 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {dump to VSS while B5 is low} 970 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MX4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l73 sig_type=std_logic lab=D4}
C {lab_pin.sym} 880 1400 0 0 {name=l74 sig_type=std_logic lab=B4}
C {lab_pin.sym} 920 1430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {as MX5} 970 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l77 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1780 0 0 0 {name=l78 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1820 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {as MX5} 1870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l81 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1780 200 0 0 {name=l82 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1820 230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {as MX5} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l85 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1780 400 0 0 {name=l86 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1820 430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {as MX5} 1870 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MX0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l89 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1820 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {as MX5} 1870 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MXH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l93 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1780 800 0 0 {name=l94 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 1820 830 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {half unit dumped while HALF is high} 1870 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MNA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l98 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1820 1030 0 1 {name=l99 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1820 1000 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {NAND2: 1u/0.13u PMOS, 1u/0.13u NMOS in series; drives one switch gate} 1870 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MNB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 1230 0 1 {name=l103 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1820 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l105 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1780 1400 0 0 {name=l106 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1820 1430 0 1 {name=l107 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1820 1400 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MND5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l109 sig_type=std_logic lab=S5}
C {lab_pin.sym} 2680 0 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 30 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 200 0 0 {name=l114 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2720 230 0 1 {name=l115 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2720 200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 400 0 0 {name=l118 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 430 0 1 {name=l119 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2720 400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MNC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l121 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2680 600 0 0 {name=l122 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2720 630 0 1 {name=l123 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2720 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MND4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l125 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2680 800 0 0 {name=l126 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1000 0 0 {name=l130 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2720 1030 0 1 {name=l131 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2720 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1200 0 0 {name=l134 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 1230 0 1 {name=l135 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2720 1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=MNC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l137 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2680 1400 0 0 {name=l138 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2720 1430 0 1 {name=l139 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2720 1400 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MND3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l141 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3580 0 0 0 {name=l142 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3620 30 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 200 0 0 {name=l146 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3620 230 0 1 {name=l147 sig_type=std_logic lab=G2}
C {lab_pin.sym} 3620 200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 400 0 0 {name=l150 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3620 430 0 1 {name=l151 sig_type=std_logic lab=G2}
C {lab_pin.sym} 3620 400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l153 sig_type=std_logic lab=G2}
C {lab_pin.sym} 3580 600 0 0 {name=l154 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3620 630 0 1 {name=l155 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3620 600 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l157 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3580 800 0 0 {name=l158 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3620 830 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1000 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 1000 0 0 {name=l162 sig_type=std_logic lab=B1}
C {lab_pin.sym} 3620 1030 0 1 {name=l163 sig_type=std_logic lab=G1}
C {lab_pin.sym} 3620 1000 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 1200 0 0 {name=l166 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3620 1230 0 1 {name=l167 sig_type=std_logic lab=G1}
C {lab_pin.sym} 3620 1200 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l169 sig_type=std_logic lab=G1}
C {lab_pin.sym} 3580 1400 0 0 {name=l170 sig_type=std_logic lab=B1}
C {lab_pin.sym} 3620 1430 0 1 {name=l171 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3620 1400 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l173 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4480 0 0 0 {name=l174 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 30 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 0 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 200 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 200 0 0 {name=l178 sig_type=std_logic lab=B0}
C {lab_pin.sym} 4520 230 0 1 {name=l179 sig_type=std_logic lab=G0}
C {lab_pin.sym} 4520 200 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 400 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 400 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 430 0 1 {name=l183 sig_type=std_logic lab=G0}
C {lab_pin.sym} 4520 400 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=MNC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l185 sig_type=std_logic lab=G0}
C {lab_pin.sym} 4480 600 0 0 {name=l186 sig_type=std_logic lab=B0}
C {lab_pin.sym} 4520 630 0 1 {name=l187 sig_type=std_logic lab=S0}
C {lab_pin.sym} 4520 600 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 800 0 0 {name=MND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 770 0 1 {name=l189 sig_type=std_logic lab=S0}
C {lab_pin.sym} 4480 800 0 0 {name=l190 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1000 0 0 {name=MNAH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 1000 0 0 {name=l194 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 4520 1030 0 1 {name=l195 sig_type=std_logic lab=GH}
C {lab_pin.sym} 4520 1000 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1200 0 0 {name=MNBH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 1200 0 0 {name=l198 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 1230 0 1 {name=l199 sig_type=std_logic lab=GH}
C {lab_pin.sym} 4520 1200 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1400 0 0 {name=MNCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1370 0 1 {name=l201 sig_type=std_logic lab=GH}
C {lab_pin.sym} 4480 1400 0 0 {name=l202 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 4520 1430 0 1 {name=l203 sig_type=std_logic lab=SH}
C {lab_pin.sym} 4520 1400 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MNDH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l205 sig_type=std_logic lab=SH}
C {lab_pin.sym} 5380 0 0 0 {name=l206 sig_type=std_logic lab=EN}
C {lab_pin.sym} 5420 30 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 200 0 0 {name=MIH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 200 0 0 {name=l210 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 5420 230 0 1 {name=l211 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 5420 200 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {HALF inverter} 5470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MIH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l213 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 5380 400 0 0 {name=l214 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 5420 430 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 400 0 1 {name=l216 sig_type=std_logic lab=VSS}
