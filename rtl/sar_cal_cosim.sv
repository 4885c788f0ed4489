// sar_cal_cosim: top for ngspice d_cosim (built by `ngspice vlnggen`, see rtl/rtl.mk).
//
// vlnggen orders the top's ports by itself, so this top has one input vector and one output
// vector. d_cosim maps each vector MSB first: its input pin k is din[2-k] and its output pin k
// is dout[8-k]. So the d_cosim instance lists
//   inputs  [CLK EN CMP]                      = din[2] din[1] din[0]
//   outputs [B5 B4 B3 B2 B1 B0 HALF DONE CMP_EN] = dout[8] ... dout[0]
// in the same order as the ports of spice/sar_cal.sp.
module sar_cal_cosim (
    input  logic [2:0] din,   // {clk, en, cmp}
    output logic [8:0] dout   // {code[5:0], half, done, cmp_en}
);

  sar_cal u_sar (
      .clk   (din[2]),
      .en    (din[1]),
      .cmp   (din[0]),
      .code  (dout[8:3]),
      .half  (dout[2]),
      .done  (dout[1]),
      .cmp_en(dout[0])
  );

endmodule
