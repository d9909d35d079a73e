`timescale 1ns/1fs

// Behavioural VCO for the band-search benches
package vco_table;

  localparam real PI = 3.14159265358979;

  // One count of the 32-cycle window, in MHz of oscillator frequency
  localparam real COUNT_MHZ = 2.5;

  // A landing further than this past the target at either end of the bank fails
  localparam real REACH_MHZ = 10.0;

  localparam real TARGET_LOW_MHZ  = 905.0;
  localparam real TARGET_HIGH_MHZ = 925.0;

  function automatic real tt_mhz(input int code);
    return 1.0e-6 / (2.0 * PI * $sqrt(4.0e-9 * (6.84e-12 + code * 0.112e-12)));
  endfunction

  function automatic real target_mhz(input bit high_side);
    return high_side ? TARGET_HIGH_MHZ : TARGET_LOW_MHZ;
  endfunction

  // Return the highest code at or above the target, or 0 if none is
  function automatic int expected_code(input real scale, input bit high_side);
    int best;
    best = 0;
    for (int code = 0; code < 16; code++)
      if (scale * tt_mhz(code) >= target_mhz(high_side))
        best = code;
    return best;
  endfunction

  // Return 1 when the next code sits less than one count below the target.
  // The asynchronous window counts one edge more or less, so a search may also end there.
  function automatic bit next_code_close(input real scale, input bit high_side);
    int code;
    code = expected_code(scale, high_side);
    if (code == 15 || scale * tt_mhz(code) < target_mhz(high_side))
      return 0;
    return scale * tt_mhz(code + 1) > target_mhz(high_side) - COUNT_MHZ;
  endfunction

  // Return 1 when cal_fail may take this value after a search that ended on the code.
  // Past either end by more than a step the flag is required, within a step it is
  // forbidden, and the count between the two may go either way.
  function automatic bit fail_allowed(input real scale, input bit high_side, input logic [3:0] code,
                                      input logic fail);
    real off_mhz;
    off_mhz = 0.0;
    if (code == 4'd15)
      off_mhz = scale * tt_mhz(15) - target_mhz(high_side);
    else if (code == 4'd0)
      off_mhz = target_mhz(high_side) - scale * tt_mhz(0);
    if (off_mhz >= REACH_MHZ + COUNT_MHZ)
      return fail === 1'b1;
    if (off_mhz <= REACH_MHZ)
      return fail === 1'b0;
    return 1'b1;
  endfunction

endpackage

module vco_model #(
    parameter real PHASE_NS = 0.0
) (
    input  logic [3:0] code,
    output logic       clk_div
);

  localparam int RUNNING     = 0;
  localparam int STUCK_LOW   = 1;
  localparam int STUCK_HIGH  = 2;

  int  mode      = RUNNING;
  real scale     = 1.0;
  real fixed_mhz = 0.0;

  function automatic real frequency_mhz();
    if (fixed_mhz > 0.0)
      return fixed_mhz;
    return scale * vco_table::tt_mhz(code);
  endfunction

  // Toggle at half the divided period, so clk_div runs at f/4
  initial begin
    clk_div = 1'b0;
    #(PHASE_NS);
    forever begin
      case (mode)
        STUCK_LOW: begin
          clk_div = 1'b0;
          @(mode);
        end
        STUCK_HIGH: begin
          clk_div = 1'b1;
          @(mode);
        end
        default: #(2000.0 / frequency_mhz()) clk_div = ~clk_div;
      endcase
    end
  end

endmodule
