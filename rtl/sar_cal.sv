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
// EN low clears every register asynchronously, and the outputs are gated by the level of EN
// and of its synchronised copy, so the reset code is presented while EN is low even when no
// reset edge ever occurred (a two-state simulator starting with EN low, DR-8). While the
// synchroniser is not released the search state is also cleared on every CLK edge.
// Without CLK nothing advances: the code stays 100000 and DONE low.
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

  // Two-flop synchroniser of EN, cleared asynchronously while EN is low.
  logic en_s1, en_s2;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end
  end

  logic [1:0] state;
  logic [5:0] sar;   // trial and kept bits
  logic [5:0] ptr;   // one-hot: the bit under trial

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= S_HOLD0;
      sar   <= CODE_RESET;
      ptr   <= 6'b100000;
    end else if (!en_s2) begin
      // Not yet released: keep the search in its reset state.
      state <= S_HOLD0;
      sar   <= CODE_RESET;
      ptr   <= 6'b100000;
    end else begin
      case (state)
        S_HOLD0: state <= S_HOLD1;
        S_HOLD1: state <= S_SEARCH;  // trial of bit 5 is the reset code itself
        S_SEARCH: begin
          // Decide the bit under trial, then set the next trial bit (none after bit 0).
          sar <= (cmp ? (sar & ~ptr) : sar) | (ptr >> 1);
          ptr <= ptr >> 1;
          if (ptr[0]) state <= S_DONE;
        end
        default: state <= S_DONE;    // S_DONE: hold the code until EN falls
      endcase
    end
  end

  // Outputs gated by the EN level and the synchroniser, not by an edge (DR-8).
  logic live;
  assign live   = en & en_s2;
  assign code   = live ? sar : CODE_RESET;
  assign half   = live & (state == S_SEARCH);
  assign cmp_en = live & (state == S_SEARCH);
  assign done   = live & (state == S_DONE);

endmodule
