// sar_cal: 6-bit successive-approximation bias calibration of esker-wake.
//
// Timing (architecture "Calibration timing", DR-1, DR-3, DR-8), CLK = 10 MHz:
//   EN (asynchronous) rises; a two-flop synchroniser releases on the 2nd CLK rising edge.
//   The reset code 100000 is held for 2 more cycles (HALF = 0); the analog bench reads the
//   untrimmed current at the end of this hold.
//   Then for bit 5 down to bit 0: the trial bit is set on CLK rising with HALF = CMP_EN = 1;
//   the comparator evaluates on CLK falling (50 ns of settling) and holds its result;
//   the next CLK rising edge keeps the bit (cmp = 0, replica below target) or clears it
//   (cmp = 1, replica above target) and sets the next trial bit.
//   After bit 0, HALF and CMP_EN fall and DONE rises; the code holds until EN falls.
//   Done on the 10th CLK rising edge after EN: 2 sync + 2 hold + 6 bits.
//
// Reset by level (DR-8, DR-14). The outputs are gated by the level of EN and of its
// synchronised copy. An asynchronously cleared flop (always_ff @(posedge clk or negedge en)) is
// cleared in simulation only by an edge of EN or by a CLK edge while EN is low: with EN low from
// t = 0 and no CLK, it starts at x in a four-state simulator and at any value with random
// register initialisation, and so would the release. So the synchroniser is built twice: as two
// flops with an asynchronous clear, and as the same two flops written as their master and slave
// latches, each latch cleared while EN is low. A latch follows the level of EN, so the latch copy
// is clear from t = 0 whatever the simulator; the flops set the release in silicon whatever a
// synthesis tool does with the latches' clear. The release is the AND of both. The search
// registers are cleared on every CLK edge until the release, so they are known before it; a
// state outside the legal ones (unknown, or a search with no single bit under trial) returns to
// the hold with the code and the trial pointer reset. EN low also clears the flops
// asynchronously. Without CLK nothing advances: the code stays 100000 and DONE low.
module sar_cal (
    input  logic       clk,
    input  logic       en,      // asynchronous, active high
    input  logic       cmp,     // 1: replica current above target -> clear the trial bit
    output logic [5:0] code,    // trim code to idac6, MSB first
    output logic       half,    // half-LSB cell on during the search (round to nearest, DR-2)
    output logic       done,    // search finished, code final
    output logic       cmp_en   // comparator clock enable (off outside the search, DR-7)
);

  localparam logic [5:0] CODE_RESET = 6'b100000;

  localparam logic [1:0] S_HOLD0  = 2'd0;  // first hold cycle after release
  localparam logic [1:0] S_HOLD1  = 2'd1;  // second hold cycle
  localparam logic [1:0] S_SEARCH = 2'd2;  // one trial bit per cycle
  localparam logic [1:0] S_DONE   = 2'd3;  // code final

  // Two-flop synchroniser of EN, cleared asynchronously while EN is low (the release in silicon).
  logic en_f1, en_f2;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_f1 <= 1'b0;
      en_f2 <= 1'b0;
    end else begin
      en_f1 <= 1'b1;
      en_f2 <= en_f1;
    end
  end

  // The same two flops as master latches (open while CLK is low) and slave latches (open while
  // CLK is high), every latch cleared while EN is low (the release in every simulator). en_l2
  // rises on the 2nd CLK rising edge after EN rises, as en_f2 does. The search registers read
  // this copy through one more master latch, en_r, which holds still on the CLK rising edge: no
  // register reads a latch that opens on its own clock edge, so the order in which a simulator
  // evaluates the two on that edge does not matter.
  logic en_m1, en_l1;  // first flop: D = 1
  logic en_m2, en_l2;  // second flop: D = en_l1
  logic en_r;          // en_l2 as the search registers see it on the next rising edge
  always_latch begin
    if (!en) en_m1 = 1'b0;
    else if (!clk) en_m1 = 1'b1;
  end
  always_latch begin
    if (!en) en_l1 = 1'b0;
    else if (clk) en_l1 = en_m1;
  end
  always_latch begin
    if (!en) en_m2 = 1'b0;
    else if (!clk) en_m2 = en_l1;
  end
  always_latch begin
    if (!en) en_l2 = 1'b0;
    else if (clk) en_l2 = en_m2;
  end
  always_latch begin
    if (!en) en_r = 1'b0;
    else if (!clk) en_r = en_l2;
  end

  // Released: as the outputs see it, and as the search registers see it on a CLK rising edge
  // (en_f2 and en_r before the edge). Where the flops are unknown, the latches are 0 until the
  // flops have been clocked twice with EN high, and 0 AND x is 0.
  logic live, released;
  assign live     = en & en_l2 & en_f2;
  assign released = en_r & en_f2;

  logic [1:0] state;
  logic [5:0] sar;   // trial and kept bits
  logic [5:0] ptr;   // one-hot: the bit under trial

  // Legal states: the hold, the done state, and a search with one bit under trial. An unknown
  // state falls to the default (0) in a four-state simulator.
  logic legal;
  always_comb begin
    case (state)
      S_HOLD0, S_HOLD1, S_DONE: legal = 1'b1;
      S_SEARCH: legal = (ptr != 6'b0) && ((ptr & (ptr - 6'd1)) == 6'b0);
      default:  legal = 1'b0;
    endcase
  end

  // Search registers. Until the release, and from any state outside the legal ones, they return
  // to the hold with the reset code. The test reads "released and legal" so that an unknown
  // value takes the reset branch in a four-state simulator.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= S_HOLD0;
      sar   <= CODE_RESET;
      ptr   <= 6'b100000;
    end else if (released && legal) begin
      case (state)
        S_HOLD0: state <= S_HOLD1;
        S_HOLD1: state <= S_SEARCH;  // trial of bit 5 is the reset code itself
        S_SEARCH: begin
          // Decide the bit under trial, then set the next trial bit (none after bit 0).
          sar <= (cmp ? (sar & ~ptr) : sar) | (ptr >> 1);
          ptr <= ptr >> 1;
          if (ptr[0]) state <= S_DONE;
        end
        default: ;                   // S_DONE: hold the code until EN falls
      endcase
    end else begin
      // Not yet released, or a state outside the legal ones: back to the hold.
      state <= S_HOLD0;
      sar   <= CODE_RESET;
      ptr   <= 6'b100000;
    end
  end

  // Outputs gated by the EN level and the synchroniser, not by an edge (DR-8, DR-14).
  assign code   = live ? sar : CODE_RESET;
  assign half   = live & (state == S_SEARCH);
  assign cmp_en = live & (state == S_SEARCH);
  assign done   = live & (state == S_DONE);

endmodule
