// Bench of sar_cal under Verilator (built and run by `make rtl-bench`, rules in rtl/rtl.mk).
//
// The comparator model behaves as the analog loop does (DR-1):
//   replica current, in LSB of the code:  x = code + HALF * H_LSB
//   the comparator sees x through a 3 ns transport delay (bridges) and then a slew of
//   1 LSB/ns (idac6 into VTAIL: the largest step of the search, 16 LSB, takes 16 ns), so it
//   settles exactly, and a threshold at a tie is decided by the settled value; it evaluates
//   on CLK falling while CMP_EN and EN are high, answers 2 ns later and holds its answer
//   (SR latch) until the next evaluation;
//   from a wake-up until its first evaluation it outputs pseudo-random junk.
//   cmp = 1 when the replica is ABOVE the threshold THR (strictly).
//
// Correct final code. The SAR keeps a trial bit when the trial is not above the threshold,
// so the search ends at the largest code c in 0..63 with c + H_LSB <= THR (0 if there is none).
// A threshold exactly at target + H_LSB is a tie that the comparator answers with 0 (not above),
// so it ends at the target itself. With H_LSB = +1/2 (HALF adds half an LSB to the replica
// during the search, as the architecture states) this is floor(THR - 1/2); with H_LSB = -1/2
// (half an LSB taken off during the search) it is floor(THR + 1/2), the nearest code to THR.
// Both are run: the SAR logic is the same, only the analog meaning of HALF differs.
//
// Schedule checked at every CLK rising edge k counted from EN rising (or from the first
// edge when CLK starts after EN): k = 1..3 code 100000 and HALF = CMP_EN = DONE = 0 (the
// synchroniser releases on edge 2, the hold lasts to edge 4), k = 4..9 trial of bits 5..0 with HALF = CMP_EN = 1 and the code equal to the ideal SAR's
// trial code, k >= 10 DONE = 1, HALF = CMP_EN = 0, code final and held.
// Done on edge 10 = 2 sync + 2 hold + 6 bits, which is also checked as a time from EN.
//
// Cases: EN low from t = 0 without CLK; EN high without CLK; CLK starting 1 us after EN;
// every target code 0..63 at three thresholds each, with EN rising 5 ns before and 5 ns after
// a CLK rising edge; thresholds outside the range; EN falling during the synchroniser, the
// hold, each bit and after DONE, and a 3 ns EN glitch, each followed by a new wake-up; the
// outputs while EN is low at every CLK edge and every 10 ns; a self-check that a comparator
// evaluated 1 ns after CLK rising (the DR-1 fault) gives wrong codes in this model.
//
// Plusargs: +clocked_start starts with two CLK edges while EN is low. The bench runs random
// register initialisation (+verilator+rand+reset+2) with it and without it: a two-state
// simulator has no reset edge at t = 0, so without it the flops hold random values from t = 0
// through EN rising (case 1), and only the level of EN may stand for their clear (DR-14).
// The last line printed is `failures = N`.
`timescale 1ns / 1ps

module tb_sar_cal;

  localparam real T_CLK = 100.0;  // 10 MHz
  localparam int  MAX_PRINT = 40;

  logic clk = 1'b0, en = 1'b0, cmp = 1'b0;
  logic [5:0] code;
  logic half, done, cmp_en;

  sar_cal dut (
      .clk(clk), .en(en), .cmp(cmp),
      .code(code), .half(half), .done(done), .cmp_en(cmp_en)
  );

  int failures = 0;
  int checks = 0;
  int searches = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_PRINT)
        $display("FAIL t=%0.1f ns: %s (code=%b half=%b done=%b cmp_en=%b)",
                 $realtime, what, code, half, done, cmp_en);
    end
  endtask

  // ---------------------------------------------------------------- clock
  bit clk_run = 1'b0;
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
  real h_lsb = 0.5;       // weight of HALF in LSB during the search
  real thr = 26.3;        // threshold (target) in LSB
  bit  dr1_fault = 1'b0;  // 1: evaluate 1 ns after CLK rising, the fault of DR-1

  localparam real DT = 0.5;       // model step, ns
  localparam int  N_TD = 6;       // 3 ns transport delay in steps
  localparam real SLEW = 1.0;     // LSB/ns
  real x_hist[N_TD];
  real x_rep = 32.0;              // replica current seen by the comparator

  always begin
    #(DT);
    for (int i = N_TD - 1; i > 0; i--) x_hist[i] = x_hist[i-1];
    x_hist[0] = real'(code) + (half ? h_lsb : 0.0);
    if (x_hist[N_TD-1] > x_rep + SLEW * DT) x_rep = x_rep + SLEW * DT;
    else if (x_hist[N_TD-1] < x_rep - SLEW * DT) x_rep = x_rep - SLEW * DT;
    else x_rep = x_hist[N_TD-1];
  end

  bit evaluated = 1'b0;  // comparator has evaluated since the last wake-up
  always @(negedge clk) begin
    if (!dr1_fault && cmp_en && en) begin
      automatic bit v = (x_rep > thr);
      #2;
      cmp = v;
      evaluated = 1'b1;
    end
  end
  always @(posedge clk) begin
    if (dr1_fault && cmp_en && en) begin
      #1;
      cmp = (x_rep > thr);
      evaluated = 1'b1;
    end
  end
  always @(en) evaluated = 1'b0;
  // junk from the unevaluated latch: a 16-bit LFSR stepped every 7 ns
  logic [15:0] lfsr = 16'hACE1;
  always begin
    #7;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (!evaluated) cmp = lfsr[0];
  end

  // ---------------------------------------------------------------- expected results
  function automatic int expected_code(input real t, input real h);
    for (int c = 63; c >= 0; c--) if (real'(c) + h <= t) return c;
    return 0;
  endfunction

  // trial code presented at search edge j (j = 0 -> bit 5, ..., 5 -> bit 0) by an ideal SAR
  function automatic logic [5:0] trial_code(input real t, input real h, input int j);
    logic [5:0] c = 6'b0;
    for (int b = 5; b > 5 - j; b--) begin
      logic [5:0] tr = c | (6'b1 << b);
      if (!(real'(tr) + h > t)) c = tr;
    end
    return c | (6'b1 << (5 - j));
  endfunction

  function automatic bit outputs_reset();
    return code == 6'b100000 && !half && !done && !cmp_en;
  endfunction

  // ---------------------------------------------------------------- EN-low monitor
  // Outputs while EN is low, every 10 ns and at every CLK edge (checked by the monitor).
  // (1 ps after each poll, so that a poll falling on an EN edge sees the settled outputs)
  always begin
    #10;
    if (!en) begin
      #0.001;
      if (!en) check(outputs_reset(), "outputs not at reset while EN low (10 ns poll)");
    end
  end
  always @(posedge clk) begin
    #0.5;
    if (!en) check(outputs_reset(), "outputs not at reset while EN low (CLK edge)");
  end

  // ---------------------------------------------------------------- search check
  // Call right after EN has risen, or with EN high and CLK stopped before the first edge.
  // Follows n_edges CLK rising edges and checks the schedule; returns the final code.
  task automatic follow_search(input real t, input string tag, input realtime t_start,
                               input int n_edges, output logic [5:0] final_code);
    automatic int exp_c = expected_code(t, h_lsb);
    automatic string s;
    for (int k = 1; k <= n_edges; k++) begin
      @(posedge clk);
      #1;
      if (k < 4) begin
        s = $sformatf("%s: edge %0d, expected reset code during sync and hold", tag, k);
        check(outputs_reset(), s);
      end else if (k < 10) begin
        automatic logic [5:0] tc = trial_code(t, h_lsb, k - 4);
        s = $sformatf("%s: edge %0d, expected trial %b with HALF and CMP_EN", tag, k, tc);
        check(code == tc && half && cmp_en && !done, s);
      end else begin
        s = $sformatf("%s: edge %0d, expected DONE with code %0d", tag, k, exp_c);
        check(code == 6'(exp_c) && done && !half && !cmp_en, s);
        if (k == 10) begin
          s = $sformatf("%s: DONE later than 2 sync + 2 hold + 6 bit cycles", tag);
          check($realtime - t_start <= 10 * T_CLK + 1.5, s);
        end
      end
    end
    final_code = code;
    searches++;
  endtask

  // EN rises 5 ns before (phase < 0) or 5 ns after (phase > 0) a CLK rising edge; the clock
  // is running and EN is low on entry. EN is left high.
  task automatic wake(input int phase, input real t, input string tag, input int n_edges,
                      output logic [5:0] final_code);
    automatic realtime t_en;
    thr = t;
    @(posedge clk);
    if (phase < 0) #(T_CLK - 5.0);
    else #5.0;
    en = 1'b1;
    t_en = $realtime;
    #0.1;
    check(outputs_reset(), {tag, ": outputs left reset at EN rising"});
    follow_search(t, tag, t_en, n_edges, final_code);
  endtask

  task automatic sleep(input int cycles, input string tag);
    en = 1'b0;
    #0.01;
    check(outputs_reset(), {tag, ": outputs not back to reset at once on EN falling"});
    repeat (cycles) @(posedge clk);
  endtask

  // ---------------------------------------------------------------- the cases
  logic [5:0] fc;
  int wrong_dr1;
  real tgt;

  initial begin
    // Case 0 (random-init runs only): two CLK edges with EN low clear the flops.
    if ($test$plusargs("clocked_start")) begin
      clk_run = 1'b1;
      repeat (2) @(posedge clk);
      #(T_CLK / 2 + 1);
      clk_run = 1'b0;
      #(T_CLK);
    end

    // Case 1: EN low from t = 0 without CLK (the 10 ns monitor checks the outputs), then EN
    // high without CLK for 1 us, then CLK starting 1 us after EN.
    #1000;
    thr = 26.3;
    en = 1'b1;
    for (int i = 0; i < 100; i++) begin
      #10;
      check(outputs_reset(), "EN high without CLK: outputs must stay at reset");
    end
    clk_run = 1'b1;
    follow_search(26.3, "CLK 1 us after EN", $realtime, 14, fc);
    sleep(3, "after late-CLK search");

    // Case 2: every target code at three thresholds, both EN phases, and outside the range.
    for (int hs = 0; hs < 2; hs++) begin
      h_lsb = (hs == 0) ? 0.5 : -0.5;
      for (int ph = -1; ph <= 1; ph += 2) begin
        for (int k = 0; k < 64; k++) begin
          for (int j = 0; j < 3; j++) begin
            // below the tie (ends at k-1, or 0), at the tie (ends at k), half an LSB above (k)
            tgt = real'(k) + h_lsb + ((j == 0) ? -0.02 : (j == 1) ? 0.0 : 0.5);
            wake(ph, tgt, $sformatf("H=%0.1f phase %0d ns thr %0.2f", h_lsb, ph * 5, tgt),
                 12, fc);
            sleep(1, "sweep");
          end
        end
        // Outside the range.
        wake(ph, 90.0, "threshold above code 63", 12, fc);
        sleep(1, "range");
        wake(ph, -7.0, "threshold below code 0", 12, fc);
        sleep(1, "range");
      end
    end
    h_lsb = 0.5;

    // Case 3: EN falling mid-search at each stage, then a full new wake-up.
    for (int stop_edge = 1; stop_edge <= 11; stop_edge++) begin
      thr = 41.7 - stop_edge;
      @(posedge clk);
      #5 en = 1'b1;
      repeat (stop_edge) @(posedge clk);
      #49;  // just before the comparator evaluates on CLK falling
      sleep(2, $sformatf("EN falling after edge %0d", stop_edge));
      wake(+1, 17.9 + stop_edge, $sformatf("wake after EN fell at edge %0d", stop_edge), 12, fc);
      sleep(1, "mid-search");
    end

    // Case 4: a 3 ns EN glitch after DONE, and one during bit 3; the next wake-up calibrates.
    wake(-1, 50.2, "before glitch", 12, fc);
    #20 en = 1'b0;
    #0.01 check(outputs_reset(), "glitch: outputs not at reset during the EN glitch");
    #3 en = 1'b1;
    follow_search(50.2, "after glitch", $realtime - 3.0, 12, fc);
    sleep(1, "glitch");
    wake(+1, 9.6, "glitch during bit 3", 6, fc);
    #30 en = 1'b0;
    #0.01 check(outputs_reset(), "glitch: outputs not at reset during the EN glitch (bit 3)");
    #3 en = 1'b1;
    follow_search(9.6, "after glitch during bit 3", $realtime - 3.0, 12, fc);
    sleep(1, "glitch");

    // Case 5: the code holds after DONE for 20 cycles, then EN falls.
    wake(-1, 33.1, "hold after DONE", 10, fc);
    for (int i = 0; i < 20; i++) begin
      @(posedge clk);
      #1 check(done && code == 6'(expected_code(33.1, h_lsb)) && !half && !cmp_en,
               "code or DONE not held after the search");
    end
    sleep(2, "hold");

    // Case 6: bench self-check. A comparator evaluated 1 ns after CLK rising (DR-1) must give
    // wrong codes in this model, or the model's latency would not guard DR-1.
    dr1_fault = 1'b1;
    wrong_dr1 = 0;
    for (int k = 0; k < 64; k++) begin
      thr = real'(k) + 0.75;
      @(posedge clk);
      #5 en = 1'b1;
      repeat (11) @(posedge clk);
      #1 if (code != 6'(expected_code(thr, h_lsb))) wrong_dr1++;
      en = 1'b0;
      repeat (1) @(posedge clk);
    end
    dr1_fault = 1'b0;
    check(wrong_dr1 > 0, "self-check: the DR-1 comparator timing gave no wrong code");
    $display("sar_cal bench: the DR-1 comparator timing gives %0d wrong codes of 64", wrong_dr1);

    $display("sar_cal bench: %0d checks over %0d searches", checks, searches);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bound by simulated time: the cases above take about 0.6 ms.
  initial begin
    #5ms;
    $display("sar_cal bench: simulated-time limit reached");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
