v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_passives: gain-setting shunt, load tank capacitance, common-mode bypass of the tail} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSH w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=DP}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=DN}
T {Rsh ~ 600 ohm differential (260 ohm/sq x 2.2 sq + heads): sets the gain with the load coils' loss (DR-4); loaded Q of the tank ~ 5} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CTP model=cap_cmim w=38.9e-6 l=38.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=DP}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tank C a side: 2.3 pF MIM (1.52 fF/um2) + cascode drain + follower gate ~ 2.7 pF; resonates 2 x 1 nH (k 0.7) at 2.44 GHz} 470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CTN model=cap_cmim w=38.9e-6 l=38.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {as CTP} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDAMP w=12e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=CB}
T {R-C damping of the tail bypass: ~32 ohm makes the common-mode degeneration resistive at RF, so Re Zin,cm > 0 from 0.5 GHz up (DR-5) and the CM gain falls ~10 dB} 870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CTAIL model=cap_cmim w=81e-6 l=81e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l22 sig_type=std_logic lab=CB}
C {lab_pin.sym} 800 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {CM bypass at TAIL: 6 x 10 pF = 60 pF in series with RDAMP (DR-5); with 40 pF and 23 ohm, Re Zin,cm fell to -0.5 ohm at 0.5 GHz at ff_cold} 870 160 0 0 0.2 0.2 {}
