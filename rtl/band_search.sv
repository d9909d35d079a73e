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
  localparam logic [3:0] CODE_START  = 4'b1000;

  // 280-460 counts is 700-1150 MHz. A band that covers 890-940 MHz in 15 steps of at
  // most 10 MHz lies within 790-1040 MHz, while a divided clock at ratio 8 or 2 reads
  // at most 208 or at least 632 counts.
  localparam logic [9:0] COUNT_MIN = 10'd280;
  localparam logic [9:0] COUNT_MAX = 10'd460;

  // Bit 3 against bit 2 moves the second window by at least four steps of 3 MHz,
  // 12 MHz or 4.8 counts. One count of quantisation in each window leaves more than
  // 2.8, so 2 counts the expected way is safe, and a divider free-running off the
  // code moves by at most one count either way.
  localparam logic [10:0] STEP_MIN = 11'd2;

  // A landing more than 4 counts (10 MHz, the largest step) past the target fails
  localparam logic [10:0] REACH_MAX = 11'd4;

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

  logic       reset_meta, reset_ref_n;
  logic       start_meta, start_sync, start_last;
  logic       side_meta, side_sync;

  logic       gate;
  logic       gate_meta, gate_sync, gate_last;
  logic [9:0] count;
  logic       ack_meta, ack;

  logic       range_high, range_known;
  logic [2:0] state;
  logic [4:0] timer;
  logic [1:0] bit_index;
  logic       bottom_check;
  logic [9:0] count_held;
  logic [9:0] first_count;

  // Release reset in the clk_ref domain
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta  <= 1'b0;
      reset_ref_n <= 1'b0;
    end else begin
      reset_meta  <= 1'b1;
      reset_ref_n <= reset_meta;
    end
  end

  // Synchronise cal_start and high_side
  // start_last leaves reset low, so cal_start held high through reset reads as a
  // rising edge and starts a search once reset is released.
  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
      side_meta  <= 1'b0;
      side_sync  <= 1'b0;
    end else begin
      start_meta <= cal_start;
      start_sync <= start_meta;
      start_last <= start_sync;
      side_meta  <= high_side;
      side_sync  <= side_meta;
    end
  end

  // Synchronise the gate and count divided edges
  // These flops take rst_n directly. While gate is low each of them already sees its
  // reset value at its input, and gate stays low for at least 20 reference cycles
  // after rst_n rises (reset synchroniser, start synchroniser and the settling wait),
  // so a release close to a clk_div edge changes nothing. The count saturates so that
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
  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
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
  logic        top_far, bottom_far;
  logic [9:0]  target;
  logic [3:0]  code_next;

  assign start  = (start_sync && !start_last) || (range_known && side_sync != range_high);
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

  // Judge a landing on either end of the bank
  assign top_far    = {1'b0, count_held} > {1'b0, target} + REACH_MAX;
  assign bottom_far = {1'b0, count_held} + REACH_MAX < {1'b0, target};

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
  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n)
      count_held <= '0;
    else if (capture)
      count_held <= count;
  end

  // Run the search
  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      range_high   <= 1'b0;
      range_known  <= 1'b0;
      state        <= IDLE;
      timer        <= '0;
      bit_index    <= 2'd3;
      bottom_check <= 1'b0;
      first_count  <= '0;
      gate         <= 1'b0;
      code         <= CODE_START;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      if (start) begin
        range_high   <= side_sync;
        range_known  <= 1'b1;
        state        <= SETTLE;
        timer        <= '0;
        bit_index    <= 2'd3;
        bottom_check <= 1'b0;
        gate         <= 1'b0;
        code         <= CODE_START;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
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
          // A search that clears every bit counts once more at 0000, because no window
          // has measured that code yet. Both ends keep their code when they fail, since
          // it is the closest the bank gets.
          DECIDE: begin
            timer <= '0;
            if (bottom_check) begin
              state    <= IDLE;
              cal_done <= 1'b1;
              cal_fail <= bottom_far;
            end else begin
              code <= code_next;
              if (bit_index == 2'd3)
                first_count <= count_held;
              if (bit_index != 2'd0) begin
                state     <= PREP;
                bit_index <= bit_index - 2'd1;
              end else if (code_next == 4'b0000) begin
                state        <= PREP;
                bottom_check <= 1'b1;
              end else begin
                state    <= IDLE;
                cal_done <= 1'b1;
                cal_fail <= code_next == 4'b1111 && top_far;
              end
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
    if (reset_ref_n && decide && !start) begin
      if (bottom_check) begin
        $display("count_code0 = %0d", count_held);
        $display("band search: code 0000 counted %0d at %0.2f us", count_held, $realtime / 1000.0);
      end else begin
        $display("count_bit%0d = %0d", bit_index, count_held);
        $display("band search: bit %0d counted %0d at %0.2f us", bit_index, count_held, $realtime / 1000.0);
      end
    end
`endif

endmodule
