esker-wake vcg_switch: the cascode gate switches of lna_core alone, sized as drawn (MS1, MS2)
* MS1 on (gate at 0, source and body at VDD, drain 10 mV under VDD): its on-resistance, which is the
*   cascodes' gate resistance for the common mode below the MIM's corner (ms1_ron_ohm).
* MS1 off (gate at VDD, drain at 0, where MS2 holds VCG in power-down): the current it leaks from VDD
*   into VCG and on through MS2 to VSS, a part of the pd bench's figure (ms1_ioff_na).
* MS2 off (gate at 0, drain at VDD, as when EN is high): its leakage, the only DC load of VCG (ms2_ioff_na).
vdd vdd 0 {vdd}
von don 0 {vdd - 0.01}
xms1on don 0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1
voff doff 0 0
xms1off doff vdd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1
vn dn 0 {vdd}
xms2off dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.control
set num_threads=1
op
let ms1_ron_ohm = 0.01 / abs(i(von))
let ms1_ioff_na = abs(i(voff)) * 1e9
let ms2_ioff_na = abs(i(vn)) * 1e9
print ms1_ron_ohm ms1_ioff_na ms2_ioff_na
.endc
.end
