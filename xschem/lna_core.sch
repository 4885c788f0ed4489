v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: differential cascode pair, tail, replica, power-down pull-downs and cascode gate switch (drawn core)} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=GP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=GN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=SP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=SN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=DP}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=DN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VBG}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VTAIL}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=REP}
C {iopin.sym} -400 0 0 0 {name=p11 lab=EN}
C {iopin.sym} -400 30 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:16] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=SP}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pair P: 16 units of 25u/0.13u, 4 fingers of 6.25u contacted both ends; 75 uA a unit, gm/Id ~ 18; gate R/(12N^2) = 0.3 ohm a side for N = 64} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2[1:16] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=SN}
N 20 200 50 200 {lab=VSS}
C {lab_pin.sym} 50 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {pair N: as M1} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3[1:8] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l22 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 620 30 0 1 {name=l24 sig_type=std_logic lab=XP}
N 620 0 650 0 {lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {cascode P: 8 units, half the pair's width: less capacitance at XP, Vds of the pair ~ 0.4 V; gate on VCG (VDD when EN is high, VSS when low)} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4[1:8] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l26 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 200 0 0 {name=l27 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 620 230 0 1 {name=l28 sig_type=std_logic lab=XN}
N 620 200 650 200 {lab=VSS}
C {lab_pin.sym} 650 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {cascode N: as M3} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5[1:32] l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 20 400 50 400 {lab=VSS}
C {lab_pin.sym} 50 400 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {tail: 32 units of 20u/1u, 4 fingers of 5u (WL 20 um2, Avt/sqrt(WL) ~ 0.9 mV), 75 uA a unit = 2.4 mA; mirrors the one-unit diode of bias_mirror. W/L 20 for a low Vdsat: vdss ~ 0.20 V at ss_hot, ~100 mV under the 0.30 V tail Vds (10u/2u had -8 mV there, DR-12)} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR1[1:4] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l34 sig_type=std_logic lab=RX}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=RT}
N 20 600 50 600 {lab=VSS}
C {lab_pin.sym} 50 600 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {replica pair: 4 pair units on VBG at the pair's current density (I_T/8)} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MR3[1:2] l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l38 sig_type=std_logic lab=REP}
C {lab_pin.sym} 580 600 0 0 {name=l39 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 620 630 0 1 {name=l40 sig_type=std_logic lab=RX}
N 620 600 650 600 {lab=VSS}
C {lab_pin.sym} 650 600 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {replica cascode: 2 units, as the core's 8 per 16, so the replica pair sees the pair's Vds; gate on VCG, so the replica's stack through Rrep is off in power-down too} 670 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR5[1:4] l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l42 sig_type=std_logic lab=RT}
C {lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 830 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 20 800 50 800 {lab=VSS}
C {lab_pin.sym} 50 800 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {replica tail: 4 tail units (20u/1u, as M5) at the centroid of the tail array; same VTAIL and tail Vds} 70 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l47 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 30 0 1 {name=l48 sig_type=std_logic lab=ENB}
N 1220 0 1250 0 {lab=VDD}
C {lab_pin.sym} 1250 0 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {EN inverter for the pull-downs} 1270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l50 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 200 0 0 {name=l51 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 230 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1220 200 1250 200 {lab=VSS}
C {lab_pin.sym} 1250 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l54 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1180 400 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1220 400 1250 400 {lab=VSS}
C {lab_pin.sym} 1250 400 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {pull-down of GP when EN is low; 1u/0.13u: off-state junction adds ~2 fF} 1270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l58 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1180 600 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 630 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1220 600 1250 600 {lab=VSS}
C {lab_pin.sym} 1250 600 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {pull-down of GN when EN is low} 1270 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l62 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1180 800 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 830 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 1220 800 1250 800 {lab=VSS}
C {lab_pin.sym} 1250 800 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {pull-down of VBG when EN is low} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l66 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1180 1000 0 0 {name=l67 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1030 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1220 1000 1250 1000 {lab=VSS}
C {lab_pin.sym} 1250 1000 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {pull-down of VTAIL when EN is low} 1270 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l71 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 30 0 1 {name=l72 sig_type=std_logic lab=VCG}
N 1820 0 1850 0 {lab=VDD}
C {lab_pin.sym} 1850 0 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {VCG to VDD when EN is high. 20u/0.13u (8 fingers of 2.5u): Ron 100 ohm at tt, 131 at ss_hot, 80 at ff_hot. VCG is a virtual ground for the differential signal; for the common mode Ron is the cascodes' gate resistance below 0.45 GHz, where the MIM's reactance is larger (cm bench, zout_cm bench: Re Zin,cm and Re Zout,cm stay positive). No DC flows through it but MS2's leakage (0.03 nA at ss_hot), so VCG sits at VDD at ss_hot too. Cost: its off leakage in power-down, which MS2 sinks: 70 nA at ff_hot (0.8 nA at tt); a wider MS1 lowers Ron and raises it in proportion (vcg_switch bench)} 1870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l74 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1780 200 0 0 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 230 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 1820 200 1850 200 {lab=VSS}
C {lab_pin.sym} 1850 200 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {VCG to VSS when EN is low: the cascodes (and the replica cascode) off, so the stack from VDDLNA is three devices off. 1u/0.13u as the pull-downs: it sinks only MS1's off leakage (70 nA at ff_hot, 0.1 mV across it); off when EN is high, 2 fF of junction on VCG} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 430 0 0 {name=CVCG model=cap_cmim w=30.0e-6 l=30.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 460 0 1 {name=l79 sig_type=std_logic lab=VCG}
T {VCG decoupling: 2 MIM of 30u x 30u (top plate VSS, bottom plate VCG), 2.7 pF (22 ohm at 2.44 GHz, 0.5 kohm at the 115 MHz CM resonance with 3 uH chokes), so the cascodes' gates are an AC ground for the common mode too, not MS1's Ron alone; 2 to 4 pF (design review, DR-35), the most that fits over the core's width} 1870 390 0 0 0.2 0.2 {}
