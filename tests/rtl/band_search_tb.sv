`timescale 1ns/1ps

// Band search: searches, range changes and restarts
module band_search_tb;

  import vco_table::*;

  localparam int SEARCH_TIMEOUT = 400;
  localparam int START_WAIT     = 4;
  localparam int SEARCH_CYCLES  = 164;

  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       cal_start = 1'b0;
  logic       high_side = 1'b0;
  logic       clk_div;
  logic [3:0] code;
  logic       cal_done, cal_fail;

  int passed = 0;
  int failed = 0;
  int seed;

  always #25 clk_ref = ~clk_ref;

  band_search dut (.*);

  vco_model #(.PHASE_NS(1.37)) osc (.code, .clk_div);

  `include "search_tasks.svh"

  // Set the range and raise cal_start for two cycles on the same edge
  task automatic start_search(input bit range);
    @(negedge clk_ref);
    high_side = range;
    cal_start = 1'b1;
    repeat (2) @(negedge clk_ref);
    cal_start = 1'b0;
    wait_started();
  endtask

  // Wait for cal_done and count the cycles
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (!cal_done && cycles < SEARCH_TIMEOUT) begin
      @(posedge clk_ref);
      cycles++;
    end
    #1;
  endtask

  // Check one finished search against the oscillator table
  task automatic judge(input string label, input bit range, input int cycles);
    int    expected;
    bit    close, ok;
    string allowed, side, verdict;
    expected = expected_code(osc.scale, range);
    close = next_code_close(osc.scale, range);
    ok = cal_done === 1'b1 && !$isunknown(cal_fail)
         && (code === 4'(expected) || (close && code === 4'(expected + 1)))
         && fail_allowed(osc.scale, range, code, cal_fail);
    verdict = "ok";
    if (ok) begin
      passed++;
    end else begin
      failed++;
      verdict = "FAILED";
    end
    if (close)
      allowed = $sformatf("%0d or %0d", expected, expected + 1);
    else
      allowed = $sformatf("%0d", expected);
    side = "low";
    if (range)
      side = "high";
    $display("%s: scale %.4f, %s range, code %0d, expected %s, done %b fail %b, %0d cycles: %s",
             label, osc.scale, side, code, allowed, cal_done, cal_fail, cycles, verdict);
  endtask

  // Pick a table on which a low- or high-range search ends on the given code with margin
  function automatic real scale_for(input int code, input bit range);
    real lowest, highest;
    lowest = (target_mhz(range) + 0.2) / tt_mhz(code);
    highest = code == 15 ? (target_mhz(range) + REACH_MHZ - 0.2) / tt_mhz(code)
                         : (target_mhz(range) - COUNT_MHZ - 0.2) / tt_mhz(code + 1);
    return lowest + (highest - lowest) * $dist_uniform(seed, 0, 1000) / 1000.0;
  endfunction

  int  cycles, prior, decisions, delay;
  bit  range, via_start, twice;
  int  seeds[6] = '{11, 23, 37, 41, 59, 73};

  // Start with rst_n high so that the first assertion is a falling edge
  initial begin
    seed = 1;
    #2;

    // Case 1: searches from reset at both ranges
    $display("case 1: searches from reset, tt table");
    for (int side = 0; side < 2; side++) begin
      rst_n = 1'b0;
      high_side = side[0];
      osc.scale = 1.0;
      #120;
      rst_n = 1'b1;
      repeat (3) @(negedge clk_ref);
      start_search(side[0]);
      wait_done(cycles);
      judge("case 1", side[0], cycles);
      if (cycles < SEARCH_CYCLES - 2 || cycles > SEARCH_CYCLES + 2) begin
        failed++;
        $display("case 1: search took %0d cycles, not about %0d: FAILED", cycles, SEARCH_CYCLES);
      end
    end

    // Case 2: two searches without reset, random prior codes
    $display("case 2: back-to-back searches in both range orders");
    foreach (seeds[index]) begin
      seed = seeds[index];
      void'($random(seed));
      for (int order = 0; order < 2; order++) begin
        for (int via = 0; via < 2; via++) begin
          range = order[0];
          prior = $dist_uniform(seed, 0, 15);
          osc.scale = scale_for(prior, range);
          start_search(range);
          wait_done(cycles);
          judge($sformatf("case 2 seed %0d first, prior %0d", seeds[index], prior), range, cycles);
          idle_gap();
          if (via == 0) begin
            start_search(!range);
            wait_done(cycles);
            judge($sformatf("case 2 seed %0d second by cal_start", seeds[index]), !range, cycles);
          end else begin
            change_range(!range);
            wait_done(cycles);
            judge($sformatf("case 2 seed %0d second by high_side", seeds[index]), !range, cycles);
          end
          idle_gap();
        end
      end
    end

    // Case 3: range change after each bit decision
    $display("case 3: high_side toggled after each decision");
    seed = 5;
    for (int side = 0; side < 2; side++) begin
      for (decisions = 1; decisions <= 4; decisions++) begin
        osc.scale = 0.97 + 0.06 * $dist_uniform(seed, 0, 1000) / 1000.0;
        start_search(side[0]);
        wait_decisions(decisions);
        change_range(!side[0]);
        wait_done(cycles);
        judge($sformatf("case 3 after decision %0d", decisions), !side[0], cycles);
        if (cycles < SEARCH_CYCLES - 3) begin
          failed++;
          $display("case 3: only %0d cycles after the change, search did not restart: FAILED", cycles);
        end
        idle_gap();
      end
    end

    // Case 3: range changes at random points, once or twice
    $display("case 3: high_side toggled at random points");
    for (int run = 0; run < 16; run++) begin
      osc.scale = 0.96 + 0.08 * $dist_uniform(seed, 0, 1000) / 1000.0;
      range = $dist_uniform(seed, 0, 1);
      twice = $dist_uniform(seed, 0, 3) == 0;
      start_search(range);
      delay = $dist_uniform(seed, 0, SEARCH_CYCLES + 10);
      repeat (delay) @(negedge clk_ref);
      range = !range;
      change_range(range);
      if (twice) begin
        repeat ($dist_uniform(seed, 0, 60)) @(negedge clk_ref);
        range = !range;
        change_range(range);
      end
      wait_done(cycles);
      if (twice)
        judge($sformatf("case 3 run %0d, changes at cycle %0d and later", run, delay), range, cycles);
      else
        judge($sformatf("case 3 run %0d, change at cycle %0d", run, delay), range, cycles);
      idle_gap();
    end

    // Sweep the table scale over both ranges
    $display("sweep: scaled tables 0.94 to 1.06");
    seed = 9;
    for (int step = 0; step <= 24; step++) begin
      osc.scale = 0.94 + 0.005 * step;
      for (int side = 0; side < 2; side++) begin
        via_start = $dist_uniform(seed, 0, 1);
        if (via_start || high_side == side[0])
          start_search(side[0]);
        else
          change_range(side[0]);
        wait_done(cycles);
        judge("sweep", side[0], cycles);
        idle_gap();
      end
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "band_search_tb failed");
    $finish(0);
  end

endmodule
