* cosim_smoke: sar_cal under d_cosim (spice/sar_cal.sp) against a behavioural comparator.
* Run with `make rtl-smoke` (substitutes $ROOT into copies under build/rtl/smoke/).
* CLK 10 MHz (rising at 50 ns + k*100 ns). EN high from 200 ns (50 ns before a CLK rising edge) to
* 1.6 us, and again from 1.855 us (5 ns after a CLK rising edge).
* The "replica current" in LSB is the code plus HALF/2 (HALF adds half an LSB during the search,
* as the architecture's idac6 states), through an RC of 5 ns so that the comparison lags the code.
* The comparator is a flip-flop clocked by ~CLK & CMP_EN & EN (evaluates on CLK falling, holds
* its answer like the SR latch): CMP = 1 when the replica is above the target of 26.3 LSB.
* The SAR ends at the largest code whose trial (code + 1/2) is not above 26.3: code 25.
* Prints code, done and the time from EN to DONE for both wake-ups.

.param vdd=1.2
.param target=26.3
.csparam vdd={vdd}
.include "$ROOT/spice/sar_cal.sp"

Vclk CLK 0 PULSE(0 {vdd} 50n 100p 100p 49.9n 100n)
Ven EN 0 PWL(0 0 200n 0 200.1n {vdd} 1.6u {vdd} 1.6001u 0 1.855u 0 1.8551u {vdd})

Xsar CLK EN CMP B5 B4 B3 B2 B1 B0 HALF DONE CMP_EN 0 sar_cal_dig

* Replica current in LSB (1 V = 1 LSB), then 1 kohm * 5 pF = 5 ns of lag.
Brep iraw 0 V = (32*v(B5) + 16*v(B4) + 8*v(B3) + 4*v(B2) + 2*v(B1) + v(B0) + 0.5*v(HALF)) / {vdd}
Rlag iraw irep 1k
Clag irep 0 5p
Vtgt itgt 0 {target}

* Comparator: threshold decision, clocked flip-flop, bridge back to the CMP node.
Aa2d [CLK CMP_EN EN] [dclk dcmpen den] cmp_a2d
.model cmp_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Adec [%vd(irep itgt)] [dabove] cmp_dec
.model cmp_dec adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
Ack [~dclk dcmpen den] dck cmp_and
.model cmp_and d_and(rise_delay=10p fall_delay=10p input_load=1f)
Aff dabove dck null null dq null cmp_ff
.model cmp_ff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
Acmp [dq] [CMP] cmp_d2a
.model cmp_d2a dac_bridge(out_low=0 out_high={vdd} input_load=1f t_rise=100p t_fall=100p)

.control
* (vectors made here are named n_*: a vector named like a node, e.g. done, would hide v(done))
set num_threads=1
tran 0.1n 3.3u
let th = vdd/2
meas tran t_done1 when v(DONE)=$&th rise=1
meas tran t_done2 when v(DONE)=$&th rise=2
meas tran vb5 find v(B5) at=1.5u
meas tran vb4 find v(B4) at=1.5u
meas tran vb3 find v(B3) at=1.5u
meas tran vb2 find v(B2) at=1.5u
meas tran vb1 find v(B1) at=1.5u
meas tran vb0 find v(B0) at=1.5u
meas tran vd1 find v(DONE) at=1.5u
let n_code1 = 32*(vb5 gt th) + 16*(vb4 gt th) + 8*(vb3 gt th) + 4*(vb2 gt th) + 2*(vb1 gt th) + (vb0 gt th)
let n_code = 32*(v(B5)[length(time)-1] gt th) + 16*(v(B4)[length(time)-1] gt th) + 8*(v(B3)[length(time)-1] gt th) + 4*(v(B2)[length(time)-1] gt th) + 2*(v(B1)[length(time)-1] gt th) + (v(B0)[length(time)-1] gt th)
let n_done = v(DONE)[length(time)-1] gt th
let n_done1 = vd1 gt th
let t_done1_ns = (t_done1 - 200n) / 1n
let t_done2_ns = (t_done2 - 1.855u) / 1n
echo "code_first = $&n_code1"
echo "done_first = $&n_done1"
echo "t_done_first_ns = $&t_done1_ns"
echo "t_done_ns = $&t_done2_ns"
echo "code = $&n_code"
echo "done = $&n_done"
.endc
.end
