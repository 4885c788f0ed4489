* F-1 split known answer at 290 K (netlist in noise_split_netlist.sp)
.temp 16.85
.include noise_split_netlist.sp
.end
