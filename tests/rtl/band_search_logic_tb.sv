`timescale 1ns/1ps

// Band search on a corner's frequency table
module band_search_logic_tb;

  localparam int RUNNING    = 0;
  localparam int STUCK_LOW  = 1;
  localparam int STUCK_HIGH = 2;

  localparam int  SEARCH_TIMEOUT = 400;
  localparam int  START_WAIT     = 6;
  localparam int  CENTRE_INDEX   = 4;
  localparam real CENTRE_V       = 0.6;
  localparam real LOOP_TAU_NS    = 150.0;
  localparam real LOOP_STEP_NS   = 5.0;

  localparam real TARGET_LOW_MHZ  = 905.0;
  localparam real TARGET_HIGH_MHZ = 925.0;
  localparam real COUNT_MHZ       = 2.5;

  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       cal_start = 1'b0;
  logic       high_side = 1'b0;
  logic       clk_div;
  logic [3:0] code;
  logic       cal_done, cal_fail;

  real   base_mhz [16][9];
  real   loop_decay;
  string corner;
  int    seed;
  int    searches = 0;

  always #25 clk_ref = ~clk_ref;

  band_search dut (.*);

  vco_table_model #(.START_PHASE_NS(1.37)) osc (.code, .clk_div);

  // Let the loop pull vtune back to the centre while cal_done is low
  initial loop_decay = $exp(-LOOP_STEP_NS / LOOP_TAU_NS);

  always #(LOOP_STEP_NS)
    if (cal_done !== 1'b1)
      osc.vtune = CENTRE_V + (osc.vtune - CENTRE_V) * loop_decay;

  function automatic real target_mhz(input bit range);
    return range ? TARGET_HIGH_MHZ : TARGET_LOW_MHZ;
  endfunction

  function automatic real centre_mhz(input int code_value);
    return base_mhz[code_value][CENTRE_INDEX];
  endfunction

  // Read 16 rows of 9 frequencies, vtune 0.2 V to 1.0 V
  task automatic read_table(input string path);
    int  file, status;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    for (int row = 0; row < 16; row++)
      for (int point = 0; point < 9; point++) begin
        status = $fscanf(file, "%f", value);
        if (status != 1)
          $fatal(1, "%s: short table at code %0d, point %0d", path, row, point);
        base_mhz[row][point] = value;
      end
    $fclose(file);
  endtask

  // Give the oscillator the corner's table, shifted by a factor
  task automatic load_scaled(input real scale);
    for (int row = 0; row < 16; row++)
      for (int point = 0; point < 9; point++)
        osc.table_mhz[row][point] = scale * base_mhz[row][point];
  endtask

  // Build a part with 3 MHz steps over codes 4 to 12 and 5 MHz steps outside
  task automatic load_fine_steps(input real code8_mhz);
    real centre;
    for (int row = 0; row < 16; row++) begin
      if (row < 4)
        centre = code8_mhz + 12.0 + 5.0 * (4 - row);
      else if (row > 12)
        centre = code8_mhz - 12.0 - 5.0 * (row - 12);
      else
        centre = code8_mhz + 3.0 * (8 - row);
      for (int point = 0; point < 9; point++)
        osc.table_mhz[row][point] = centre * base_mhz[row][point] / centre_mhz(row);
    end
  endtask

  // Print one finished search for judging
  task automatic record(input string label, input bit range, input bit failure);
    string mhz, kind;
    mhz = "";
    kind = failure ? "failure" : "search";
    for (int row = 0; row < 16; row++)
      mhz = {mhz, $sformatf(" %.4f", osc.table_mhz[row][CENTRE_INDEX])};
    searches++;
    $display("record kind=%s range=%0d code=%0d done=%b fail=%b mhz=%s | %s %s",
             kind, range, code, cal_done, cal_fail, mhz, corner, label);
  endtask

  // Move the divided clock to a seeded phase
  task automatic shift_phase();
    osc.align($dist_uniform(seed, 1, 999) / 1000.0 * 4000.0 / osc.frequency_mhz());
  endtask

  `include "search_tasks.svh"

  // Set the range and raise cal_start for two cycles
  task automatic start_search(input bit range);
    @(negedge clk_ref);
    shift_phase();
    high_side = range;
    cal_start = 1'b1;
    repeat (2) @(negedge clk_ref);
    cal_start = 1'b0;
    wait_started();
  endtask

  // Wait for cal_done
  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < SEARCH_TIMEOUT) begin
      @(posedge clk_ref);
      cycles++;
    end
    #1;
  endtask

  // Run one search and record it
  task automatic search(input string label, input bit range, input bit failure);
    start_search(range);
    wait_done();
    record(label, range, failure);
  endtask

  // Pulse reset and let the synchroniser release it
  task automatic reset_part();
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
  endtask

  // Pick a shift on which a search ends on the given code with margin
  function automatic real scale_for(input int code_value, input bit range);
    real lowest, highest;
    lowest = (target_mhz(range) + 0.2) / centre_mhz(code_value);
    highest = code_value == 15 ? (target_mhz(range) + 9.8) / centre_mhz(code_value)
                               : (target_mhz(range) - COUNT_MHZ - 0.2) / centre_mhz(code_value + 1);
    return lowest + (highest - lowest) * $dist_uniform(seed, 0, 1000) / 1000.0;
  endfunction

  // Align the divided clock at the next two window openings
  // Early puts a divided edge just after the opening, so the window counts its
  // fraction of an edge in full, and late drops it.
  task automatic align_windows(input bit first_early, input bit second_early);
    bit early;
    for (int window = 0; window < 2; window++) begin
      early = window == 0 ? first_early : second_early;
      @(posedge dut.gate);
      osc.align((early ? 0.02 : 0.98) * 4000.0 / osc.frequency_mhz());
    end
  endtask

  string path;
  bit    range, switch_range;
  int    prior, decisions, delay, landing;
  real   scale, start_v;

  initial begin
    if (!$value$plusargs("table=%s", path))
      $fatal(1, "no +table=PATH");
    if (!$value$plusargs("corner=%s", corner))
      corner = "table";
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    read_table(path);
    load_scaled(1.0);
    $display("logic: %s, seed %0d", corner, seed);

    #2;
    rst_n = 1'b0;
    #120;
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // Search from reset at both ranges
    $display("logic: searches from reset");
    for (int side = 0; side < 2; side++) begin
      reset_part();
      search("from reset", side[0], 1'b0);
    end

    // Search twice without reset from seeded prior codes
    $display("logic: back-to-back searches");
    for (int run = 0; run < 2; run++)
      for (int order = 0; order < 2; order++)
        for (int via = 0; via < 2; via++) begin
          range = order[0];
          prior = $dist_uniform(seed, 0, 15);
          scale = scale_for(prior, range);
          load_scaled(scale);
          search($sformatf("back-to-back first, prior %0d, scale %.4f", prior, scale), range, 1'b0);
          idle_gap();
          if (via == 0) begin
            search("back-to-back second by cal_start", !range, 1'b0);
          end else begin
            change_range(!range);
            wait_done();
            record("back-to-back second by high_side", !range, 1'b0);
          end
          idle_gap();
        end

    // Toggle high_side after each bit decision
    $display("logic: high_side toggled after each decision");
    for (int side = 0; side < 2; side++)
      for (decisions = 1; decisions <= 4; decisions++) begin
        scale = 0.97 + 0.06 * $dist_uniform(seed, 0, 1000) / 1000.0;
        load_scaled(scale);
        start_search(side[0]);
        wait_decisions(decisions);
        change_range(!side[0]);
        wait_done();
        record($sformatf("range changed after decision %0d, scale %.4f", decisions, scale),
               !side[0], 1'b0);
        idle_gap();
      end

    // Restart by cal_start, some with a range change
    $display("logic: restarts");
    for (int run = 0; run < 4; run++) begin
      scale = 0.97 + 0.06 * $dist_uniform(seed, 0, 1000) / 1000.0;
      load_scaled(scale);
      range = $dist_uniform(seed, 0, 1);
      switch_range = $dist_uniform(seed, 0, 1);
      start_search(range);
      delay = $dist_uniform(seed, 5, 160);
      repeat (delay) @(negedge clk_ref);
      range = range ^ switch_range;
      search($sformatf("restart at cycle %0d, scale %.4f", delay, scale), range, 1'b0);
      idle_gap();
    end

    // Land a tenth of a count above the target
    $display("logic: landings at the target");
    for (int run = 0; run < 4; run++) begin
      range = run[0];
      landing = $dist_uniform(seed, 1, 14);
      scale = (target_mhz(range) + 0.25) / centre_mhz(landing);
      load_scaled(scale);
      search($sformatf("code %0d at 0.25 MHz above target", landing), range, 1'b0);
      idle_gap();
    end
    load_scaled(1.0);

    // Raise cal_start on a clk_ref edge
    $display("logic: cal_start on a clk_ref edge");
    for (int side = 0; side < 2; side++) begin
      @(posedge clk_ref);
      high_side = side[0];
      cal_start = 1'b1;
      repeat (2) @(posedge clk_ref);
      cal_start = 1'b0;
      wait_started();
      wait_done();
      record("cal_start on a clk_ref edge", side[0], 1'b0);
      idle_gap();
    end

    // Hold cal_start high through reset
    $display("logic: cal_start held through reset");
    for (int side = 0; side < 2; side++) begin
      @(negedge clk_ref);
      rst_n = 1'b0;
      high_side = side[0];
      cal_start = 1'b1;
      repeat (4) @(negedge clk_ref);
      rst_n = 1'b1;
      wait_done();
      record("cal_start held through reset", side[0], 1'b0);
      cal_start = 1'b0;
      idle_gap();
    end

    // Change the range with vtune off centre
    $display("logic: range changes with vtune off centre");
    for (int side = 0; side < 2; side++)
      for (int end_index = 0; end_index < 2; end_index++) begin
        start_v = end_index == 0 ? 0.2 : 1.0;
        search("before vtune moves", side[0], 1'b0);
        osc.vtune = start_v;
        repeat (10) @(negedge clk_ref);
        change_range(!side[0]);
        wait_done();
        record($sformatf("range change from vtune %.1f V", start_v), !side[0], 1'b0);
        osc.vtune = CENTRE_V;
        idle_gap();
      end

    // Shift the table out of reach
    $display("logic: targets out of reach");
    for (int side = 0; side < 2; side++) begin
      scale = (target_mhz(side[0]) + 15.0) / centre_mhz(15);
      load_scaled(scale);
      search("code 15 at 15 MHz above target", side[0], 1'b0);
      scale = (target_mhz(side[0]) - 15.0) / centre_mhz(0);
      load_scaled(scale);
      search("code 0 at 15 MHz below target", side[0], 1'b0);
    end
    scale = (TARGET_LOW_MHZ + 6.0) / centre_mhz(15);
    load_scaled(scale);
    search("code 15 at 6 MHz above target", 1'b0, 1'b0);
    scale = (TARGET_HIGH_MHZ - 6.0) / centre_mhz(0);
    load_scaled(scale);
    search("code 0 at 6 MHz below target", 1'b1, 1'b0);

    // Squeeze the first two counts of a 3 MHz part
    $display("logic: 3 MHz steps, worst quantisation");
    load_fine_steps(914.75);
    fork
      align_windows(1'b0, 1'b1);
      search("3 MHz steps, bit 3 kept", 1'b0, 1'b0);
    join
    idle_gap();
    load_fine_steps(912.75);
    fork
      align_windows(1'b1, 1'b0);
      search("3 MHz steps, bit 3 cleared", 1'b1, 1'b0);
    join
    idle_gap();
    load_scaled(1.0);

    // Break the divided clock, then retry
    $display("logic: broken divided clocks");
    osc.mode = STUCK_LOW;
    search("dead clk_div", 1'b0, 1'b1);
    osc.mode = RUNNING;
    search("retry after dead clk_div", 1'b1, 1'b0);

    fork
      search("clk_div frozen high in the second window", 1'b0, 1'b1);
      begin
        repeat (70) @(negedge clk_ref);
        osc.mode = STUCK_HIGH;
      end
    join
    osc.mode = RUNNING;
    search("retry after frozen clk_div", 1'b1, 1'b0);

    osc.ratio = 8;
    search("clk_div at ratio 8", 1'b1, 1'b1);
    osc.ratio = 4;
    search("retry after ratio 8", 1'b0, 1'b0);

    osc.ratio = 2;
    search("clk_div at ratio 2", 1'b0, 1'b1);
    osc.ratio = 4;
    search("retry after ratio 2", 1'b1, 1'b0);

    $display("logic: %0d searches", searches);
    $finish(0);
  end

endmodule
