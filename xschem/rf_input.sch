v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_input: DC block and gate bias, one a side} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=PINP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=PINN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=GP0}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=GN0}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VBG}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=PINP}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=GP0}
T {Cc = 1.5 pF: ~2.6 x the pair's input capacitance (part of the input resonance with Lg); small so that VBG charges both Cc within the hold (DR-3)} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCN model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=PINN}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=GN0}
T {as CCP} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBP w=0.5e-6 l=14.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=GP0}
T {Rb = 7.5 kohm: Rb*Cc = 11 ns <= 40 ns (DR-3); noise F-1 ~ Rs/Rb ~ 0.007} 470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RBN w=0.5e-6 l=14.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l13 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 400 230 0 0 {name=l14 sig_type=std_logic lab=GN0}
T {as RBP} 470 160 0 0 0.2 0.2 {}
