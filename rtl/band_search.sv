`timescale 1ns/1ps

// Capacitor-bank band search
module band_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       high_side,
    input  logic       clk_div,
    output logic [3:0] code,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam logic [9:0] TARGET_LOW  = 10'd362;
  localparam logic [9:0] TARGET_HIGH = 10'd370;
  localparam logic [9:0] COUNT_MIN   = 10'd64;
  localparam logic [9:0] COUNT_MAX   = 10'd480;
  localparam logic [10:0] STEP_MIN   = 11'd4;
  localparam logic [3:0] CODE_START  = 4'b1000;

  localparam logic [4:0] SETTLE_LAST = 5'd15;
  localparam logic [4:0] PREP_LAST   = 5'd0;
  localparam logic [4:0] WINDOW_LAST = 5'd31;
  localparam logic [4:0] POST_LAST   = 5'd2;
  localparam logic [4:0] ACK_LAST    = 5'd3;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] PREP   = 3'd2;
  localparam logic [2:0] WINDOW = 3'd3;
  localparam logic [2:0] POST   = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;

  logic       gate;
  logic       gate_meta, gate_sync, gate_last;
  logic [9:0] count;
  logic       ack_meta, ack;

  logic       cal_start_last;
  logic       range_high, range_known;
  logic [2:0] state;
  logic [4:0] timer;
  logic [1:0] bit_index;
  logic [9:0] count_held;
  logic [9:0] first_count;

  // Synchronise the gate and count divided edges
  // The gate stays low for at least 18 reference cycles after reset release, so these flops
  // hold still while rst_n rises and need no reset synchroniser. The count saturates so that
  // a runaway clk_div cannot wrap back into the valid range.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_last <= 1'b0;
      count     <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        count <= 10'd1;
      else if (gate_sync && count != 10'h3ff)
        count <= count + 10'd1;
    end
  end

  // Return the acknowledgement
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta <= 1'b0;
      ack      <= 1'b0;
    end else begin
      ack_meta <= gate_sync;
      ack      <= ack_meta;
    end
  end

  // Decode starts and failures
  // A range change starts a search only after a range has been latched, so a release
  // from reset never starts one by itself.
  logic        start, capture, decide, fail, keep;
  logic        ack_missing, ack_stale, count_bad, step_bad;
  logic [9:0]  target;
  logic [3:0]  code_next;

  assign start  = (cal_start && !cal_start_last) || (range_known && high_side != range_high);
  assign target = range_high ? TARGET_HIGH : TARGET_LOW;
  assign keep   = count_held >= target;

  assign ack_missing = (state == WINDOW && timer == ACK_LAST && !ack)
                    || (state == POST && timer == ACK_LAST && ack);
  assign ack_stale   = state == PREP && timer == PREP_LAST && ack;
  assign capture     = state == POST && timer >= POST_LAST && !ack;
  assign decide      = state == DECIDE;
  assign count_bad   = count_held < COUNT_MIN || count_held > COUNT_MAX;
  assign step_bad    = code[3] ? {1'b0, count_held} + STEP_MIN > {1'b0, first_count}
                               : {1'b0, count_held} < {1'b0, first_count} + STEP_MIN;
  assign fail        = ack_missing || ack_stale
                    || (decide && (count_bad || (bit_index == 2'd2 && step_bad)));

  // Resolve the current bit and set the next one
  always_comb begin
    code_next = code;
    code_next[bit_index] = keep;
    if (bit_index != 2'd0)
      code_next[bit_index - 2'd1] = 1'b1;
  end

  // Capture the frozen count
  // count crosses from clk_div without a synchroniser. It stops when gate_sync falls, two
  // reference cycles before ack does, and only this enable mux reads it, so the path is
  // false. Keep every other reader on count_held.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      count_held <= '0;
    else if (capture)
      count_held <= count;
  end

  // Run the search
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cal_start_last <= 1'b0;
      range_high     <= 1'b0;
      range_known    <= 1'b0;
      state          <= IDLE;
      timer          <= '0;
      bit_index      <= 2'd3;
      first_count    <= '0;
      gate           <= 1'b0;
      code           <= CODE_START;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      cal_start_last <= cal_start;

      if (start) begin
        range_high  <= high_side;
        range_known <= 1'b1;
        state       <= SETTLE;
        timer       <= '0;
        bit_index   <= 2'd3;
        gate        <= 1'b0;
        code        <= CODE_START;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
      end else if (fail) begin
        state    <= IDLE;
        gate     <= 1'b0;
        code     <= CODE_START;
        cal_done <= 1'b1;
        cal_fail <= 1'b1;
      end else begin
        case (state)
          // Hold for oscillator start-up and bias settling
          SETTLE: begin
            timer <= timer + 5'd1;
            if (timer == SETTLE_LAST) begin
              state <= PREP;
              timer <= '0;
            end
          end

          // Let the new bit settle, then open the window
          PREP: begin
            timer <= timer + 5'd1;
            if (timer == PREP_LAST) begin
              state <= WINDOW;
              timer <= '0;
              gate  <= 1'b1;
            end
          end

          // Count for 32 reference cycles
          WINDOW: begin
            timer <= timer + 5'd1;
            if (timer == WINDOW_LAST) begin
              state <= POST;
              timer <= '0;
              gate  <= 1'b0;
            end
          end

          // Wait for the acknowledgement to fall
          POST: begin
            timer <= timer + 5'd1;
            if (capture)
              state <= DECIDE;
          end

          // Keep or clear the bit
          DECIDE: begin
            code  <= code_next;
            timer <= '0;
            if (bit_index == 2'd3)
              first_count <= count_held;
            if (bit_index == 2'd0) begin
              state    <= IDLE;
              cal_done <= 1'b1;
            end else begin
              state     <= PREP;
              bit_index <= bit_index - 2'd1;
            end
          end

          default: timer <= '0;
        endcase
      end
    end
  end

`ifdef BAND_SEARCH_TRACE
  // Print each window count for the benches
  always @(posedge clk_ref)
    if (rst_n && decide && !start)
      $display("count_bit%0d = %0d", bit_index, count_held);
`endif

endmodule
