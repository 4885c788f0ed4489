* A made-up piece of an extracted lna_core in the form Magic writes it (devices renumbered, nets named as
* in the schematic): two pair fingers, two cascode fingers (gates on VCG), a tail finger, a replica finger and
* the VCG switch's PMOS, and one device of another cell that must not be read. For tests/test_rfpost.py (core_devices).
.subckt sf_buffer IN OUT EN VDD VSS
X0 DRN IN OUT VSS sg13_lv_nmos w=5u l=0.13u
.ends
.subckt lna_core GP GN SP SN TAIL DP DN VBG VTAIL REP EN VDD VSS
X0 xp VCG DP VSS sg13_lv_nmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.13u pre_layout=0
X1 SN GN xn VSS sg13_lv_nmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.13u pre_layout=0
X2 SP GP xp VSS sg13_lv_nmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.13u pre_layout=0
X3 TAIL VTAIL VSS VSS sg13_lv_nmos w=5u l=1u
X4 rx VBG rt VSS sg13_lv_nmos w=6.25u l=0.13u
X5 DN VCG xn VSS sg13_lv_nmos w=6.25u l=0.13u
X6 VCG ENB VDD VDD sg13_lv_pmos w=2.5u l=0.13u
C0 GP VSS 1f
.ends
