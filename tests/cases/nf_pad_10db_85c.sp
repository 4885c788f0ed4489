* NF known answer: 10 dB matched 100 ohm differential pad at 85 C (netlist in nf_pad_netlist.sp)
.param loss_db=10
.temp 85
.include nf_pad_netlist.sp
.end
