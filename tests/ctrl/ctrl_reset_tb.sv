// Power-good supervisor reset test

`timescale 1ns/10ps

module ctrl_reset_tb;

  logic clk = 1'bx, up = 1'bx, rst_n = 1'bx, clk_ok = 1'bx, range = 1'bx;
  wire  pg;
  int   unknown, samples, seed = 7;

  rail_ctrl dut (.clk(clk), .up(up), .rst_n(rst_n), .clk_ok(clk_ok), .range(range), .pg(pg));

  // Count samples where the output is not a level
  task automatic sample();
    samples++;
    if ($isunknown(pg)) begin
      unknown++;
      if (unknown <= 10)
        $display("ctrl_reset_tb: pg is %b at %0.1f ns", pg, $realtime);
    end
  endtask

  // Run one cycle with random inputs
  task automatic random_cycle(bit reset_n);
    clk = 1'b0;
    #2;
    up     = $urandom(seed);
    clk_ok = $urandom(seed) % 8 != 0;
    range  = $urandom(seed) % 16 != 0;
    rst_n  = reset_n;
    #8;
    clk = 1'b1;
    #9;
    sample();
    #1;
  endtask

  initial begin
    for (int trial = 0; trial < 4; trial++) begin
      $display("ctrl_reset_tb: trial %0d, reset with unknown inputs", trial);
      rst_n  = 1'b0;
      up     = 1'bx;
      clk_ok = 1'bx;
      range  = 1'bx;
      clk    = 1'bx;
      #5;
      sample();
      repeat (5) begin
        clk = 1'b0;
        #10;
        clk = 1'bx;
        #5;
        clk = 1'b1;
        #5;
        sample();
      end

      $display("ctrl_reset_tb: trial %0d, random inputs under reset", trial);
      repeat (5) random_cycle(1'b0);

      $display("ctrl_reset_tb: trial %0d, random inputs after reset", trial);
      repeat (200) random_cycle(1'b1);
    end

    $display("ctrl_reset_tb: %0d samples", samples);
    $display("ctrl_reset_tb: unknown %0d", unknown);
    $finish;
  end

endmodule
