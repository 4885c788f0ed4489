* NF known answer: 3 dB matched 100 ohm differential pad at 16.85 C (netlist in nf_pad_netlist.sp)
.param loss_db=3
.temp 16.85
.include nf_pad_netlist.sp
.end
