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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSH w=2e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=DP}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=DN}
T {Rsh ~ 710 ohm differential (260 ohm/sq x 2.6 sq + heads; 640 to 780 over the corners): sets the gain with the load coils' loss (DR-4); loaded Q of the tank ~ 5. 600 ohm gave NF 2.83 dB at tt, over the 2.8 dB budget; 710 ohm gives 2.69 dB for 0.6-0.8 dB more gain (DR-15)} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CTP model=cap_cmim w=38.9e-6 l=38.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=DP}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tank C a side: 2.3 pF MIM (1.52 fF/um2) + cascode drain + follower gate ~ 2.7 pF; resonates 2 x 1 nH (k 0.7) at 2.44 GHz} 470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CTN model=cap_cmim w=38.9e-6 l=38.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {as CTP} 470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDAMP w=12e-6 l=3.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=CB}
T {R-C damping of the tail bypass, ~80 ohm (l 3.4u; 64 ohm, l 2.7u, left the CM kick into a 3 uH choke at 0.120 at ff_cold on the redrawn core, 80 ohm gives 0.045, cm bench): keeps the CM degeneration resistive at RF (DR-5) and, below 0.5 GHz where the 60 pF turns capacitive, keeps the pair's -(wT/w)X under the gate bias's shunt, so Re Zin,cm > 0 from 10 MHz (DR-13). 32 ohm gave -27 to -40 ohm near 110 MHz (ff_cold), the edge is ~35 ohm; more R lowers the minimum near 3 GHz (the tail's own capacitance; 8.3 ohm at ss_cold)} 870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CTAIL model=cap_cmim w=81e-6 l=81e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l22 sig_type=std_logic lab=CB}
C {lab_pin.sym} 800 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {CM bypass at TAIL: 6 x 10 pF = 60 pF in series with RDAMP (DR-5); with less C the 100 MHz edge of RDAMP rises (~43 ohm at 36 pF, DR-13)} 870 160 0 0 0.2 0.2 {}
