* A hand-written extracted core for tests/test_drawn.py (P/N coupling). Known answers: DN-VTAIL is
* 4.94 + 0.06 = 5.0 fF (two capacitors add), GN-VSS 9.5 + 0.2 = 9.7 fF (vsubs is ground), the other
* subcircuit's capacitor is not read; the largest difference is DP-VDD 15.9 against DN-VDD 9.4 fF.
.subckt other A B
C1 A B 100f
.ends
.subckt lna_core GP GN SP SN DP DN VTAIL VDD VSS
C0 GP GN 0.5f
C1 GP VSS 10f
C2 GN VSS 9.5f
C3 GN vsubs 0.2e-15
C4 SP xp 3f
C5 SN xn 3f
C6 xp xn 0.1f
C7 DP VDD 15.9f
C8 DN VDD 9.4f
C9 DN VTAIL 4.94f
C10 DP VTAIL
+ 0.03f
C11 GP SP 2f
C12 GN SN 1.2f
C13 DN VTAIL 0.06f
.ends lna_core
