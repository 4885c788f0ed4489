* NF known answer: 3 dB matched 100 ohm differential pad at -40 C (netlist in nf_pad_netlist.sp)
.param loss_db=3
.temp -40
.include nf_pad_netlist.sp
.end
