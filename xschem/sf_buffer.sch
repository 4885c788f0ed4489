v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buffer: NMOS source follower into the mixer input (200 fF || 1 kohm in the bench)} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=DRN}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=OUT}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {follower: 40u/0.13u, 8 fingers; IN sits at VDD, OUT ~ 0.6 V, so ~0.6 mA into 1 kohm; gm ~ 6 mS, gain ~ 0.85} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MS l=0.2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=DRN}
N 20 -200 50 -200 {lab=VDD}
C {lab_pin.sym} 50 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {drain switch: on while EN is high (~40 mV drop at 0.6 mA); opens the drain in power-down, since IN sits at VDD (DR-7); 32u/0.2u, not 20u/0.13u: same on-resistance, a third of the off leakage (0.064 -> 0.023 uA a side at ff_hot, pd bench), for the power-down row at 85 C} 70 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -170 0 1 {name=l16 sig_type=std_logic lab=ENB}
N 620 -200 650 -200 {lab=VDD}
C {lab_pin.sym} 650 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {EN inverter} 670 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 620 0 650 0 {lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
