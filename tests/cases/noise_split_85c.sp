* F-1 split known answer at 85 C (netlist in noise_split_netlist.sp)
.temp 85
.include noise_split_netlist.sp
.end
