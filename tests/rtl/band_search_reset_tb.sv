`timescale 1ns/1ps

// Band search: reset state
module band_search_reset_tb;

  localparam int RUNNING   = 0;
  localparam int STUCK_LOW = 1;

  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       cal_start = 1'b0;
  logic       high_side = 1'b1;
  logic       clk_div;
  logic [3:0] code;
  logic       cal_done, cal_fail;

  bit ref_running = 1'b0;
  int passed = 0;
  int failed = 0;
  int unknowns = 0;

  always #25 if (ref_running) clk_ref = ~clk_ref;

  band_search dut (.*);

  vco_model #(.PHASE_NS(3.0)) osc (.code, .clk_div);

  // Count unknown output bits one signal at a time
  // Icarus 13 can call a known concatenation unknown, so no bit is tested as part of one.
  function automatic int unknown_bits();
    int unknown;
    unknown = 0;
    for (int index = 0; index < 4; index++)
      if (code[index] === 1'bx || code[index] === 1'bz)
        unknown++;
    if (cal_done === 1'bx || cal_done === 1'bz)
      unknown++;
    if (cal_fail === 1'bx || cal_fail === 1'bz)
      unknown++;
    return unknown;
  endfunction

  // Record one check with its unknown bits
  task automatic check(input string label, input bit ok, input int unknown);
    unknowns += unknown;
    if (ok && unknown == 0) begin
      passed++;
      $display("%s: code %b, done %b, fail %b: ok", label, code, cal_done, cal_fail);
    end else begin
      failed++;
      $display("%s: code %b, done %b, fail %b, %0d unknown: FAILED",
               label, code, cal_done, cal_fail, unknown);
    end
  endtask

  // Compare the outputs with the reset values
  task automatic check_reset(input string label);
    check(label, code === 4'b1000 && cal_done === 1'b0 && cal_fail === 1'b0, unknown_bits());
  endtask

  // Wait for cal_done
  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 400) begin
      @(posedge clk_ref);
      cycles++;
    end
    #1;
  endtask

  // Raise cal_start for two cycles
  task automatic pulse_start();
    @(negedge clk_ref);
    cal_start = 1'b1;
    repeat (2) @(negedge clk_ref);
    cal_start = 1'b0;
  endtask

  // Check a finished search
  task automatic check_search(input string label);
    wait_done();
    check(label, cal_done === 1'b1 && cal_fail === 1'b0, unknown_bits());
  endtask

  initial begin
    osc.mode = STUCK_LOW;

    // Assert reset with no clock edges at all
    $display("reset without clocks");
    #2;
    rst_n = 1'b0;
    #1;
    check_reset("reset asserted, no clocks");
    #200;
    rst_n = 1'b1;
    #1;
    check_reset("reset released, no clocks");
    #200;
    check_reset("200 ns after release, no clocks");

    // Start both clocks and wait without a start
    $display("reset with clocks running");
    ref_running = 1'b1;
    osc.mode = RUNNING;
    repeat (50) @(negedge clk_ref);
    check_reset("50 cycles after release, high_side 1, no cal_start");

    // Reset in the middle of a counting window
    pulse_start();
    repeat (30) @(negedge clk_ref);
    #7;
    rst_n = 1'b0;
    #1;
    check_reset("reset during a window");
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    #1;
    check_reset("reset released after a window");
    repeat (2) @(posedge clk_ref);
    #1;
    check_reset("two cycles after release");

    // Search once the reset synchroniser has let go
    pulse_start();
    check_search("search after reset");
    #13;
    rst_n = 1'b0;
    #1;
    check_reset("reset after a search");

    // Stop clk_ref inside a search and reset while clk_div runs
    $display("reset with clk_ref stopped");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    pulse_start();
    repeat (40) @(negedge clk_ref);
    ref_running = 1'b0;
    #300;
    rst_n = 1'b0;
    #1;
    check_reset("reset with clk_ref stopped, clk_div running");
    #100;
    rst_n = 1'b1;
    #300;
    check_reset("released with clk_ref stopped, clk_div running");

    // Hold cal_start high through reset, expect a search after release
    $display("cal_start held through reset");
    ref_running = 1'b1;
    rst_n = 1'b0;
    cal_start = 1'b1;
    repeat (4) @(negedge clk_ref);
    check_reset("reset with cal_start high");
    rst_n = 1'b1;
    #1;
    check_reset("released with cal_start high");
    check_search("search from cal_start held through reset");
    cal_start = 1'b0;

    $display("reset: %0d unknown outputs", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "band_search_reset_tb failed");
    $finish(0);
  end

endmodule
