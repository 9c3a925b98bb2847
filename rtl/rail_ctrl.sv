// Power-good supervisor

// The run counter holds the repeats in the current run (run length minus one,
// saturating at 15) and is updated at every rising edge of clk. Its two low bits
// count in Gray code to save toggles. Reset leaves the logic as if one DOWN decision
// had been taken, so a first run of DOWN decisions counts one more than it has.
// Qualification and PG move on the falling edge of clk, half a cycle after each
// decision: PG rises after 64 decisions since the last one that ended a run longer
// than 8, or since reset or clk_ok, and falls after the 16th equal decision in a row.
// Only the decision latch and the two low run bits are clocked in every cycle.

module rail_ctrl (
  input  logic clk,
  input  logic up,
  input  logic rst_n,
  input  logic clk_ok,
  output logic pg
);

  logic       last;
  logic [1:0] low, high;
  logic [5:0] clean;
  logic [3:0] run;
  logic       equal, carry, full, long_run;
  logic       run_open, qual_open, run_clk, qual_clk, qual_rst_n;

  // Decode the run length
  assign run      = {high, low[1], low[1] ^ low[0]};
  assign equal    = up == last;
  assign full     = run == 4'd15;
  assign carry    = equal && low == 2'b10 && !full;
  assign long_run = run >= 4'd8;

  // Hold the previous decision in a latch open while clk is high
  // up is steady while clk is high and changes only after it falls, so a latch
  // does the work of a flip-flop at about half the clock power.
  sg13g2_dlhrq_1 last_latch (.GATE(clk), .D(up), .RESET_B(rst_n), .Q(last));

  // Count the low run bits every cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      low <= 2'b00;
    else if (!equal)
      low <= 2'b00;
    else if (!full)
      case (low)
        2'b00:   low <= 2'b01;
        2'b01:   low <= 2'b11;
        2'b11:   low <= 2'b10;
        default: low <= 2'b00;
      endcase

  // Clock the high run bits only when a carry or a clear can come
  // The enable depends on registers alone and changes only while clk is high, so a
  // plain gate passes clean rising edges.
  assign run_open = low == 2'b10 || high != 2'b00;

  sg13g2_nand2b_1 run_gate (.A_N(clk), .B(run_open), .Y(run_clk));

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n)
      high <= 2'b00;
    else if (!equal)
      high <= 2'b00;
    else if (carry)
      high <= high + 2'd1;

  // Clock qualification on the falling edge while PG is low or a run is long
  // Paths from the rising edge get half a cycle, so the gated clock needs no
  // balancing against clk and the data paths no hold buffers. The enable changes
  // only while clk is high, so a plain gate passes clean falling edges.
  assign qual_open  = !pg || long_run;
  assign qual_rst_n = rst_n && clk_ok;

  sg13g2_nor2b_1 qual_gate (.A(clk), .B_N(qual_open), .Y(qual_clk));

  // Count clean decisions and set or clear PG
  // clk_ok is asynchronous. Only clean[0] can change at the first edge after it
  // rises, so a late release costs at most one cycle of qualification.
  always_ff @(posedge qual_clk or negedge qual_rst_n)
    if (!qual_rst_n) begin
      clean <= 6'd0;
      pg    <= 1'b0;
    end else begin
      clean <= long_run ? 6'd0 : clean + 6'd1;
      if (full)
        pg <= 1'b0;
      else if (!long_run && clean == 6'd63)
        pg <= 1'b1;
    end

endmodule
