`timescale 1ns/1ps

// Band search: failure detection and retry
module band_search_fail_tb;

  import vco_table::*;

  localparam int SEARCH_TIMEOUT = 400;

  localparam int RUNNING    = 0;
  localparam int STUCK_LOW  = 1;
  localparam int STUCK_HIGH = 2;

  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       cal_start = 1'b0;
  logic       high_side = 1'b0;
  logic       clk_div;
  logic [3:0] code;
  logic       cal_done, cal_fail;

  int passed = 0;
  int failed = 0;

  always #25 clk_ref = ~clk_ref;

  band_search dut (.*);

  vco_model #(.PHASE_NS(0.71)) osc (.code, .clk_div);

  // Record and report one check
  task automatic check(input string label, input bit ok);
    if (ok) begin
      passed++;
      $display("%s: ok", label);
    end else begin
      failed++;
      $display("%s: FAILED (code %b, done %b, fail %b)", label, code, cal_done, cal_fail);
    end
  endtask

  // Start a search and check that the start cleared both flags
  // The flags clear three cycles after the edge, once the synchroniser has passed it.
  task automatic start_search(input string label, input bit range);
    @(negedge clk_ref);
    high_side = range;
    cal_start = 1'b1;
    repeat (2) @(negedge clk_ref);
    cal_start = 1'b0;
    @(negedge clk_ref);
    check({label, ", flags cleared at start"}, cal_done === 1'b0 && cal_fail === 1'b0);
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

  // Expect a failed search that ended within the given number of cycles
  task automatic expect_failure(input string label, input int cycles_max);
    int cycles;
    start_search(label, high_side);
    wait_done(cycles);
    check($sformatf("%s, failed after %0d cycles", label, cycles),
          cal_done === 1'b1 && cal_fail === 1'b1 && code === 4'b1000 && cycles <= cycles_max);
  endtask

  // Retry on the tt table and expect a good result
  task automatic expect_retry(input string label);
    int cycles, expected;
    bit close;
    osc.mode = RUNNING;
    osc.fixed_mhz = 0.0;
    osc.scale = 1.0;
    start_search(label, !high_side);
    wait_done(cycles);
    expected = expected_code(1.0, high_side);
    close = next_code_close(1.0, high_side);
    check($sformatf("%s, code %0d after %0d cycles", label, code, cycles),
          cal_done === 1'b1 && cal_fail === 1'b0
          && (code === 4'(expected) || (close && code === 4'(expected + 1))));
  endtask

  // Start with rst_n high so that the first assertion is a falling edge
  initial begin
    #2;
    rst_n = 1'b0;
    #120;
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // Dead and frozen divided clocks
    $display("dead and frozen clk_div");
    osc.mode = STUCK_LOW;
    expect_failure("no clk_div", 24);
    expect_retry("retry after no clk_div");

    osc.mode = STUCK_HIGH;
    expect_failure("clk_div frozen high", 24);
    expect_retry("retry after frozen clk_div");

    // Divided clock that stops after the first window
    $display("clk_div stopping during a search");
    fork
      expect_failure("clk_div stops in the second window", 100);
      begin
        repeat (70) @(posedge clk_ref);
        osc.mode = STUCK_HIGH;
      end
    join
    expect_failure("retry with the gate still stuck open", 24);
    expect_retry("retry after stopped clk_div");

    // Oscillator that ignores the code
    $display("clk_div ignoring the code");
    osc.fixed_mhz = 915.0;
    expect_failure("constant 915 MHz", 100);
    expect_retry("retry after constant frequency");

    osc.fixed_mhz = 905.0;
    expect_failure("constant 905 MHz", 100);
    expect_retry("retry after constant frequency at target");

    // Counts outside 280 to 460
    $display("counts out of range");
    osc.fixed_mhz = 695.0;
    expect_failure("count 278, 695 MHz", 60);
    expect_retry("retry after low count");

    osc.fixed_mhz = 1155.0;
    expect_failure("count 462, 1155 MHz", 60);
    expect_retry("retry after high count");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "band_search_fail_tb failed");
    $finish(0);
  end

endmodule
