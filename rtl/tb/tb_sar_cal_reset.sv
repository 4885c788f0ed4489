// Reset test of sar_cal in a four-state simulator (Icarus, iverilog -g2012), built and run by
// `make rtl-reset` (rules in rtl/rtl.mk); architecture "Benches and sign-off", row rtl_reset;
// DR-14.
//
// Every register of sar_cal starts at x, as the simulator leaves it. EN is low from t = 0 (set
// by its declaration, so no edge of EN occurs) with no CLK for 1 us; then EN rises with CLK still
// stopped for 1 us (EN high before any CLK edge); then CLK (10 MHz) starts and a full search runs
// against a comparator model, DONE is held for 5 cycles, and EN falls with CLK running.
//
// Comparator model: it evaluates on CLK falling while CMP_EN is high and answers
// cmp = (code > THR) at once, holding its answer until the next evaluation; it starts at 0.
// The SAR keeps a trial bit while cmp = 0, so the search ends at the largest code not above THR.
// An unknown code gives an unknown answer, so an unknown propagates as it would in the loop.
//
// Sampling: every output every 5 ns, and 1 ps after each CLK edge (rising and falling).
// Figures, `name = value`, the last one unknown_outputs:
//   samples          sampling instants (from t = 1 ps)
//   final_code       the code 1 ps after the 14th CLK rising edge (-1 if any bit is x or z)
//   expected_code    the code that the search must reach for THR
//   done             DONE at that instant (-1 if x or z)
//   done_edge        CLK rising edge after EN on which DONE rose (0: never)
//   reset_failures   checks of behaviour that failed: outputs not at reset (code 100000, HALF,
//                    DONE and CMP_EN low) while EN is low or before the 4th rising edge after
//                    EN; DONE not rising on the 10th rising edge after EN; a wrong or unknown
//                    final code; DONE or the code not held for 5 cycles; outputs not back to
//                    reset 1 ps after EN falls
//   unknown_outputs  sampled outputs (code, half, done, cmp_en: up to 4 a sample) with any x or
//                    z bit
`timescale 1ns / 1ps

module tb_sar_cal_reset;

  localparam real T_CLK = 100.0;  // 10 MHz
  localparam int  THR = 41;       // comparator threshold in LSB: search ends at 101001
  localparam int  MAX_PRINT = 20;

  logic clk = 1'b0, en = 1'b0, cmp = 1'b0;
  logic [5:0] code;
  logic half, done, cmp_en;

  sar_cal dut (
      .clk(clk), .en(en), .cmp(cmp),
      .code(code), .half(half), .done(done), .cmp_en(cmp_en)
  );

  int samples = 0;
  int unknown_outputs = 0;
  int reset_failures = 0;
  int edges = 0;      // CLK rising edges since EN rose
  int done_edge = 0;
  bit en_seen = 1'b0; // EN has risen
  bit clk_run = 1'b0;

  // ---------------------------------------------------------------- clock
  always begin
    if (clk_run) begin
      clk = 1'b1;
      #(T_CLK / 2);
      clk = 1'b0;
      #(T_CLK / 2);
    end else begin
      #1;
    end
  end

  // ---------------------------------------------------------------- comparator model
  always @(negedge clk) begin
    if (cmp_en !== 1'b0) cmp = (code > 6'(THR));
  end

  // ---------------------------------------------------------------- sampling
  function automatic bit outputs_reset();
    return code === 6'b100000 && half === 1'b0 && done === 1'b0 && cmp_en === 1'b0;
  endfunction

  task automatic sample(input string where);
    automatic int n = int'($isunknown(code)) + int'($isunknown(half)) +
                      int'($isunknown(done)) + int'($isunknown(cmp_en));
    samples++;
    unknown_outputs += n;
    if (n > 0 && unknown_outputs - n < MAX_PRINT)
      $display("unknown output t=%0.3f ns (%s): code=%b half=%b done=%b cmp_en=%b", $realtime,
               where, code, half, done, cmp_en);
    // Outputs at reset while EN is low, and before the 4th rising edge after EN.
    if ((en === 1'b0 || (en_seen && edges < 4)) && !outputs_reset()) fail(where, "outputs not at reset");
  endtask

  task automatic fail(input string where, input string what);
    reset_failures++;
    if (reset_failures <= MAX_PRINT)
      $display("reset failure t=%0.3f ns (%s): %s (code=%b half=%b done=%b cmp_en=%b)",
               $realtime, where, what, code, half, done, cmp_en);
  endtask

  always begin
    #0.001 sample("5 ns step");
    #4.999;
  end
  always @(posedge clk) begin
    if (en_seen) edges++;
    #0.001 sample("CLK rising");
    if (en_seen && done === 1'b1 && done_edge == 0) done_edge = edges;
  end
  always @(negedge clk) #0.001 sample("CLK falling");

  // ---------------------------------------------------------------- the run
  int final_code, final_done;
  initial begin
    #1000;                 // EN low from t = 0, no CLK
    en = 1'b1;
    en_seen = 1'b1;
    #1000;                 // EN high, still no CLK
    clk_run = 1'b1;
    repeat (14) @(posedge clk);
    #0.001;
    final_code = $isunknown(code) ? -1 : int'(code);
    final_done = $isunknown(done) ? -1 : int'(done);
    if (done_edge != 10) fail("end", $sformatf("DONE rose on edge %0d, not 10", done_edge));
    if (final_code != THR) fail("end", "wrong or unknown final code");
    for (int i = 0; i < 5; i++) begin
      @(posedge clk);
      #0.001 if (done !== 1'b1 || code !== 6'(THR)) fail("hold", "DONE or the code not held");
    end
    #19.999 en = 1'b0;     // on a whole ns, like every other stimulus, 1 ps before a sample
    #0.001 if (!outputs_reset()) fail("EN falling", "outputs not back to reset at once");
    repeat (3) @(posedge clk);
    #10;
    $display("samples = %0d", samples);
    $display("final_code = %0d", final_code);
    $display("expected_code = %0d", THR);
    $display("done = %0d", final_done);
    $display("done_edge = %0d", done_edge);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Bound by simulated time: the run above takes about 4.3 us.
  initial begin
    #100us;
    $display("sar_cal reset bench: simulated-time limit reached, no figures");
    $finish;
  end

endmodule
