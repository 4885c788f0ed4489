* sar_cal_dig: the calibration logic sar_cal (rtl/sar_cal.sv) under ngspice d_cosim + Verilator.
* Build the library first: `make rtl-cosim` writes build/rtl/sar_cal_cosim.so (rules in rtl/rtl.mk).
* The sign-off tool replaces $ROOT by the project's root; for a run of your own, copy this file
* with $ROOT substituted (as `make rtl-smoke` does).
* Uses the deck's parameter {vdd}. Outputs are driven to ground by ideal bridges (0 / {vdd});
* VSS is a port for completeness only and is not used inside.
.subckt sar_cal_dig CLK EN CMP B5 B4 B3 B2 B1 B0 HALF DONE CMP_EN VSS

* Analog to digital: one threshold at vdd/2 (in_low = in_high, so no UNKNOWN band: d_cosim's
* two-state Verilator model ignores UNKNOWN), 10 ps bridge delay instead of the 1 ns default.
Ain [CLK EN CMP] [dclk den dcmp] sar_cal_a2d
.model sar_cal_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The logic. The cosim top packs its ports MSB first (rtl/sar_cal_cosim.sv):
* inputs din[2:0] = {clk, en, cmp}, outputs dout[8:0] = {code[5:0], half, done, cmp_en}.
* delay = 100 ps from a CLK edge to the outputs (default 1 ns), a flop's clock-to-Q.
Acosim [dclk den dcmp] [db5 db4 db3 db2 db1 db0 dhalf ddone dcmpen] sar_cal_vl
.model sar_cal_vl d_cosim(simulation="$ROOT/build/rtl/sar_cal_cosim.so" delay=100p)

* Digital to analog: 0 / {vdd}, 100 ps edges as a small CMOS driver would give; 1 fF digital
* load instead of the 1 pF default.
Aout [db5 db4 db3 db2 db1 db0 dhalf ddone dcmpen] [B5 B4 B3 B2 B1 B0 HALF DONE CMP_EN] sar_cal_d2a
.model sar_cal_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)

.ends sar_cal_dig
