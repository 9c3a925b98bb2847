// Power-good supervisor testbench

`timescale 1ns/10ps

module ctrl_tb;

  logic clk = 1'b1, up = 1'b1, rst_n = 1'b0, clk_ok = 1'b1, range = 1'b1;
  wire  pg;
  bit   range_next = 1'b1;

  rail_ctrl dut (.clk(clk), .up(up), .rst_n(rst_n), .clk_ok(clk_ok), .range(range), .pg(pg));

  // Reference model
  // It keeps whole run lengths and the decisions since the last run longer than 8.
  // Reset counts as one DOWN decision. PG rises after the 64th clean decision and
  // falls after the 32nd equal decision in a row, both half a cycle after the
  // decision, and falls at once on reset or clk_ok low, which also restart the count.
  // A RANGE edge while PG is high blanks the fall for 128 decisions, counted from the
  // last one taken before the edge.
  bit model_last, model_range;
  int model_run, model_clean, model_blank, cycle, failures, checks;
  bit model_pg;

  task automatic model_clear();
    model_last  = 1'b0;
    model_run   = 1;
    model_clean = 0;
    model_pg    = 1'b0;
    model_blank = 0;
  endtask

  task automatic model_edge(bit decision);
    bit blank;
    if (range != model_range) begin
      model_range = range;
      if (model_pg && rst_n && clk_ok)
        model_blank = 127;
    end
    if (!rst_n) begin
      model_clear();
      return;
    end
    model_run  = decision == model_last ? model_run + 1 : 1;
    model_last = decision;
    if (model_run > 40)
      model_run = 40;
    if (!clk_ok)
      return;
    blank       = model_blank > 0;
    model_clean = model_run > 8 ? 0 : model_clean + 1;
    if (model_run >= 32 && !blank)
      model_pg = 1'b0;
    else if (model_clean >= 64)
      model_pg = 1'b1;
    if (model_blank > 0)
      model_blank--;
  endtask

  always @(negedge rst_n) model_clear();

  always @(negedge clk_ok) begin
    model_clean = 0;
    model_pg    = 1'b0;
    model_blank = 0;
  end

  // Compare the output with the model
  task automatic check(string where);
    checks++;
    if (pg !== model_pg) begin
      failures++;
      if (failures <= 20)
        $display("ctrl_tb: mismatch at cycle %0d (%s): pg %b, model %b, run %0d",
                 cycle, where, pg, model_pg, model_run);
    end
  endtask

  // Check that a scenario reached the state it was built for
  // The model is checked at once; PG is sampled after the next rising edge of clk,
  // where it shows the last decision's outcome.
  bit    pending, pending_level;
  string pending_what;

  task automatic expect_pg(bit level, string what);
    if (model_pg !== level) begin
      failures++;
      $display("ctrl_tb: %s: model %b, expected %b", what, model_pg, level);
    end
    pending       = 1'b1;
    pending_level = level;
    pending_what  = what;
  endtask

  task automatic check_pending();
    if (pending && pg !== pending_level) begin
      failures++;
      $display("ctrl_tb: %s: pg %b, expected %b", pending_what, pg, pending_level);
    end
    pending = 1'b0;
  endtask

  // Run one clock cycle with one decision
  // The pad clock rises at the start (clk falls). The comparator answers 2 ns later,
  // with BOOST, EN and clk_ok changes, and clk rises mid-cycle, where PG shows the
  // previous decision's outcome. rail_ls passes a RANGE edge only while clk is high.
  task automatic step(bit decision, bit reset_n = 1'b1, bit ok = 1'b1);
    clk = 1'b0;
    #2;
    up     = decision;
    rst_n  = reset_n;
    clk_ok = ok;
    #8;
    clk = 1'b1;
    #1;
    check("cycle");
    check_pending();
    cycle++;
    model_edge(decision);
    range = range_next;
    #9;
  endtask

  task automatic run_of(bit decision, int length);
    repeat (length) step(decision);
  endtask

  // Produce the limit cycle of a locked loop
  // Runs of 1 to 4 equal decisions alternate in direction.
  int seed = 20261223;
  bit lock_level = 1'b0;

  task automatic lock(int cycles);
    int length;
    while (cycles > 0) begin
      lock_level = !lock_level;
      length = 1 + $urandom(seed) % 4;
      seed = seed + 1;
      if (length > cycles)
        length = cycles;
      run_of(lock_level, length);
      cycles -= length;
    end
  endtask

  // Stop the clock at one level, let clk_ok fall, then restart
  // clk_ok comes back a few cycles after the clock, with a decision.
  task automatic stop_clock(bit level, int ok_after_ns, int ok_back_cycles);
    if (pending) begin
      lock_level = !lock_level;
      step(lock_level);
    end
    clk = level;
    #(ok_after_ns);
    check("stopped, clk_ok high");
    clk_ok = 1'b0;
    #5;
    check("clk_ok low");
    if (pg !== 1'b0) begin
      failures++;
      $display("ctrl_tb: pg %b 5 ns after clk_ok fell", pg);
    end
    #(2000 - ok_after_ns);
    check("stopped, clk_ok low");
    repeat (ok_back_cycles) begin
      lock_level = !lock_level;
      step(lock_level, 1'b1, 1'b0);
    end
  endtask

  initial begin
    model_clear();
    $display("ctrl_tb: start-up under BOOST");
    repeat (20) step(1'b1, 1'b0);
    expect_pg(1'b0, "pg during BOOST");

    $display("ctrl_tb: first DOWN ends BOOST, lock");
    step(1'b0, 1'b1);
    lock(150);
    expect_pg(1'b1, "pg after lock");

    $display("ctrl_tb: run of 31 with PG high");
    run_of(!lock_level, 31);
    lock_level = !lock_level;
    expect_pg(1'b1, "pg after a run of 31");
    lock(20);

    $display("ctrl_tb: load step, 12 UP decisions with BOOST re-armed for 4");
    // rail_ls passes BOOST to rst_n only after 0.3 us, so the logic sees the run alone.
    run_of(1'b1, 12);
    lock_level = 1'b1;
    expect_pg(1'b1, "pg after a load step");
    lock(20);

    $display("ctrl_tb: supply kick, 19 DOWN decisions");
    run_of(1'b0, 19);
    lock_level = 1'b0;
    expect_pg(1'b1, "pg after a supply kick");
    lock(20);

    $display("ctrl_tb: run of 32 with PG high");
    run_of(!lock_level, 31);
    lock_level = !lock_level;
    expect_pg(1'b1, "pg at the 31st equal decision");
    step(lock_level);
    expect_pg(1'b0, "pg at the 32nd equal decision");
    lock(100);
    expect_pg(1'b1, "pg after lock again");

    $display("ctrl_tb: RANGE high to low, re-settling in 76 DOWN decisions");
    range_next = 1'b0;
    step(1'b1);
    run_of(1'b0, 76);
    lock_level = 1'b0;
    expect_pg(1'b1, "pg after a RANGE change");
    lock(60);
    $display("ctrl_tb: run of 32 after the re-settling run");
    run_of(!lock_level, 32);
    lock_level = !lock_level;
    expect_pg(1'b0, "pg at the 32nd equal decision after a RANGE change");
    lock(100);
    expect_pg(1'b1, "pg after lock again");

    $display("ctrl_tb: RANGE low to high, re-settling in 127 UP decisions");
    range_next = 1'b1;
    step(1'b0);
    run_of(1'b1, 127);
    lock_level = 1'b1;
    expect_pg(1'b1, "pg after 127 UP decisions from a RANGE change");
    lock(30);

    $display("ctrl_tb: RANGE high to low, lost regulation, 128 DOWN decisions");
    range_next = 1'b0;
    step(1'b1);
    run_of(1'b0, 127);
    expect_pg(1'b1, "pg at the 127th DOWN decision from a RANGE change");
    step(1'b0);
    expect_pg(1'b0, "pg at the 128th DOWN decision from a RANGE change");
    lock_level = 1'b0;
    lock(100);
    expect_pg(1'b1, "pg after lock again");

    $display("ctrl_tb: RANGE low to high mid-run, no long run until 40 UP decisions");
    run_of(1'b1, 3);
    range_next = 1'b1;
    run_of(1'b1, 1);
    lock_level = 1'b1;
    lock(80);
    run_of(!lock_level, 40);
    lock_level = !lock_level;
    expect_pg(1'b1, "pg after a run of 40 still blanked");
    lock(30);
    run_of(!lock_level, 32);
    lock_level = !lock_level;
    expect_pg(1'b0, "pg at the 32nd equal decision once the blank has ended");
    lock(20);

    $display("ctrl_tb: RANGE toggled during qualification");
    range_next = 1'b0;
    lock(20);
    range_next = 1'b1;
    lock(100);
    expect_pg(1'b1, "pg after RANGE edges in qualification");
    run_of(!lock_level, 32);
    lock_level = !lock_level;
    expect_pg(1'b0, "pg at the 32nd equal decision after qualification");
    lock(100);

    $display("ctrl_tb: lost regulation, stuck UP then stuck DOWN");
    run_of(1'b1, 200);
    expect_pg(1'b0, "pg while stuck UP");
    lock_level = 1'b1;
    lock(100);
    expect_pg(1'b1, "pg after stuck UP");
    run_of(1'b0, 200);
    expect_pg(1'b0, "pg while stuck DOWN");
    lock_level = 1'b0;
    lock(100);

    $display("ctrl_tb: runs of 8 and 9 during qualification");
    run_of(1'b1, 40);
    lock_level = 1'b1;
    lock(30);
    run_of(!lock_level, 8);
    lock_level = !lock_level;
    lock(25);
    expect_pg(1'b0, "pg 63 cycles after a long run, with a run of 8 in between");
    lock(1);
    expect_pg(1'b1, "pg 64 cycles after a long run, with a run of 8 in between");
    run_of(1'b1, 40);
    lock_level = 1'b1;
    lock(30);
    run_of(!lock_level, 9);
    lock_level = !lock_level;
    lock(63);
    expect_pg(1'b0, "pg 63 cycles after a run of 9");
    lock(1);
    expect_pg(1'b1, "pg 64 cycles after a run of 9");

    $display("ctrl_tb: clock stopped low, clk_ok falls after 600 ns");
    stop_clock(1'b0, 600, 5);
    lock(100);
    expect_pg(1'b1, "pg after the clock came back");

    $display("ctrl_tb: clock stopped high, clk_ok falls after 800 ns");
    stop_clock(1'b1, 800, 3);
    lock(100);
    expect_pg(1'b1, "pg after the clock came back");

    lock(1);

    $display("ctrl_tb: EN toggled, BOOST again");
    repeat (12) step(1'b1, 1'b0);
    expect_pg(1'b0, "pg during BOOST");
    step(1'b0, 1'b1);
    lock(120);
    expect_pg(1'b1, "pg after the second start-up");
    lock(1);

    $display("ctrl_tb: %0d cycles, %0d checks", cycle, checks);
    $display("ctrl_tb: mismatches %0d", failures);
    $finish;
  end

endmodule
