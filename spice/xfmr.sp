* xfmr: lumped monolithic transformer, two coupled coils sharing one footprint (the degeneration and
* the drain load), outside the drawn core.
* Ports: P1 CT P2 (coil 1 from P1 to the centre tap CT, coil 2 from CT to P2).
* Parameters: l (henry, each coil), k (coupling), q (each coil's Q at 2.4 GHz, 10 here).
*   each coil:  L in series with R = 2*pi*2.4 GHz * L / Q
*   mutual:     M = k*L, dotted so that a current running P1 -> CT -> P2 sees the fluxes add.
* Differential mode (current in at P1, out at P2):  Z_dm = 2*(R + j*omega*L*(1+k)), i.e. 2L(1+k).
* Common mode (equal currents from CT out to P1 and P2): each side sees R + j*omega*L*(1-k).
* (The transformer against two separate inductors: Zhou, "CMOS Low Noise Amplifier Design Utilizing
* Monolithic Transformers", section 5.4.)
.subckt xfmr P1 CT P2 l=0.8n k=0.7 q=10
L1 P1 m1 {l}
R1 m1 CT {2*3.141592653589793*2.4e9*l/q}
L2 CT m2 {l}
R2 m2 P2 {2*3.141592653589793*2.4e9*l/q}
K1 L1 L2 {k}
.ends xfmr
