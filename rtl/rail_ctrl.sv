// Power-good supervisor

// The run counter holds the repeats in the current run (run length minus one,
// saturating at 31) and is updated at every rising edge of clk. Its two low bits
// count in Gray code to save toggles. Reset leaves the logic as if one DOWN decision
// had been taken, so a first run of DOWN decisions counts one more than it has.
// Qualification moves on the falling edge of clk, half a cycle after each decision,
// and PG follows it at the next rising edge: PG rises after 64 decisions since the
// last one that ended a run longer than 8, or since reset or clk_ok, and falls after
// the 32nd equal decision in a row. A RANGE edge with PG high blanks the fall for
// 128 decisions, as the loop re-settles in one run of up to 76 (ss, 1.62 V).
// Only the decision latch, the two low run bits and the gates' clock inputs switch
// in every cycle.

module rail_ctrl (
  input  logic clk,
  input  logic up,
  input  logic rst_n,
  input  logic clk_ok,
  input  logic range,
  output logic pg
);

  logic       last;
  logic [1:0] low;
  logic [2:0] high;
  logic [4:0] run;
  logic [6:0] clean;
  logic       range_seen, blank, hold, settled;
  logic       equal, carry, full, long_run, fall;
  logic       run_open, qual_open, run_clk, qual_clk, pg_clk, qual_rst_n, pg_next;

  // Decode the run length
  assign run      = {high, low[1], low[1] ^ low[0]};
  assign equal    = up == last;
  assign full     = run == 5'd31;
  assign carry    = equal && low == 2'b10 && !full;
  assign long_run = high[2:1] != 2'b00;
  assign blank    = range != range_seen;
  assign fall     = full && !blank;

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
  // The enable depends on registers alone and changes only while clk is high, where
  // the gate's output is high whatever the enable, so it passes whole rising edges.
  assign run_open = low == 2'b10 || high != 3'd0;

  sg13g2_nand2b_1 run_gate (.A_N(clk), .B(run_open), .Y(run_clk));

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n)
      high <= 3'd0;
    else if (!equal)
      high <= 3'd0;
    else if (carry)
      high <= high + 3'd1;

  // Clock qualification on the falling edge while PG is low, a run is long or RANGE
  // has moved
  // The enable changes only while clk is high, where the gate's output is low
  // whatever the enable: the registers change after rising edges, PG follows at a
  // rising edge, and rail_ls passes RANGE only while clk is high. Paths from the
  // rising edge get half a cycle, so the gated clock needs no balancing against clk
  // and the data paths no hold buffers.
  assign qual_open  = !pg || long_run || blank;
  assign qual_rst_n = rst_n && clk_ok;

  sg13g2_nor2b_1 qual_gate (.A(clk), .B_N(qual_open), .Y(qual_clk));
  sg13g2_inv_1   pg_gate (.A(qual_clk), .Y(pg_clk));

  // Count clean decisions, or the blank after a RANGE edge, and decide PG
  // clk_ok is asynchronous. Only clean[0] and range_seen can change at the first
  // edge after it rises, so a late release costs at most one cycle of qualification.
  // With PG high the count stays at 0 until RANGE moves, so the blank is 128
  // decisions from the one before the edge.
  assign hold    = pg_next && blank;
  assign settled = clean == 7'd127;

  always_ff @(posedge qual_clk or negedge qual_rst_n)
    if (!qual_rst_n) begin
      clean      <= 7'd0;
      pg_next    <= 1'b0;
      range_seen <= 1'b0;
    end else begin
      if (hold)
        clean <= clean + 7'd1;
      else if (pg_next || long_run || clean[5:0] == 6'd63)
        clean <= 7'd0;
      else
        clean <= clean + 7'd1;
      if (!pg_next || (hold && settled))
        range_seen <= range;
      if (fall)
        pg_next <= 1'b0;
      else if (!long_run && clean[5:0] == 6'd63)
        pg_next <= 1'b1;
    end

  // Move PG at the rising edge after its decision
  // A change at the gated falling edge would close the gate while its pulse is high.
  always_ff @(posedge pg_clk or negedge qual_rst_n)
    if (!qual_rst_n)
      pg <= 1'b0;
    else
      pg <= pg_next;

endmodule
