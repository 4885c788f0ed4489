* Fixture of the small-signal benches (ac, noise, s11, cm): the LNA with its supplies from the corner's
* vdd, EN high, the reference current on (IREF flows exactly while EN is high, DR-6), the calibration
* inputs as sources that the SAR search on op (sar_op.inc) alters, and the mixer model on each output.
.include ../spice/esker_wake.sp
.include ../spice/coil.sp
.include ../spice/xfmr.sp
vdd vdd 0 {vdd}
vddl vddlna 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vcmpen cmp_en 0 0
* the SoC's reference: 75 uA sunk from the IREF pin
iref iref 0 75u
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
* mixer input model on each output: 200 fF || 1 kohm to VSS
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xdut rfinp rfinn outp outn en clk iref cmp cmp_en half b5 b4 b3 b2 b1 b0 rep vddlna vdd 0 esker_wake
