// Band search testbench tasks

// Included inside a testbench module, which must declare clk_ref, high_side,
// code, cal_done, seed, SEARCH_TIMEOUT and START_WAIT (the most cycles a start
// may take to drop cal_done).

  // Wait for the synchronisers to pass a start on
  task automatic wait_started();
    for (int cycle = 0; cycle < START_WAIT && cal_done !== 1'b0; cycle++)
      @(negedge clk_ref);
  endtask

  // Start by a bare range change
  task automatic change_range(input bit range);
    @(negedge clk_ref);
    high_side = range;
    @(negedge clk_ref);
    wait_started();
  endtask

  // Wait for bit decisions, seen as code changes or the rise of cal_done
  task automatic wait_decisions(input int decisions);
    logic [3:0] code_last;
    logic       done_last;
    int         seen, cycles;
    code_last = code;
    done_last = cal_done;
    seen = 0;
    cycles = 0;
    while (seen < decisions && cycles < SEARCH_TIMEOUT) begin
      @(posedge clk_ref);
      #1;
      cycles++;
      if (code != code_last || (cal_done && !done_last))
        seen++;
      code_last = code;
      done_last = cal_done;
    end
  endtask

  // Idle for a seeded number of cycles to vary the clock phase
  task automatic idle_gap();
    repeat ($dist_uniform(seed, 1, 40)) @(negedge clk_ref);
  endtask
