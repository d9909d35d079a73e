`timescale 1ns/1fs

// Table-driven behavioural VCO
module vco_table_model #(
    parameter real START_PHASE_NS = 0.0
) (
    input  logic [3:0] code,
    output logic       clk_div
);

  localparam int RUNNING    = 0;
  localparam int STUCK_LOW  = 1;
  localparam int STUCK_HIGH = 2;

  localparam int  VTUNE_POINTS = 9;
  localparam real VTUNE_FIRST  = 0.2;
  localparam real VTUNE_STEP   = 0.1;

  real table_mhz [16][VTUNE_POINTS];
  real vtune = 0.6;
  int  ratio = 4;
  int  mode  = RUNNING;

  real  align_ns;
  bit   aligning = 1'b0;
  event align_request;

  // Interpolate the frequency linearly in vtune
  function automatic real frequency_mhz();
    real position, fraction;
    int  index;
    position = (vtune - VTUNE_FIRST) / VTUNE_STEP;
    if (position < 0.0)
      position = 0.0;
    if (position > VTUNE_POINTS - 1)
      position = VTUNE_POINTS - 1;
    index = int'($floor(position));
    if (index > VTUNE_POINTS - 2)
      index = VTUNE_POINTS - 2;
    fraction = position - index;
    return table_mhz[code][index] + fraction * (table_mhz[code][index + 1] - table_mhz[code][index]);
  endfunction

  // Drop clk_div now and raise it again after the given delay
  task automatic align(input real delay_ns);
    align_ns = delay_ns;
    aligning = 1'b1;
    -> align_request;
  endtask

  // Toggle every ratio/2 oscillator periods
  // A half period is taken at the frequency of its start, which vtune moves far too
  // slowly to matter over a few nanoseconds. The oscillator waits while code is unknown.
  initial begin
    clk_div = 1'b0;
    #(START_PHASE_NS);
    forever begin
      if ($isunknown(code)) begin
        @(code);
      end else if (mode == STUCK_LOW) begin
        clk_div = 1'b0;
        @(mode);
      end else if (mode == STUCK_HIGH) begin
        clk_div = 1'b1;
        @(mode);
      end else begin
        fork
          #(ratio * 500.0 / frequency_mhz());
          @(align_request);
        join_any
        disable fork;
        if (aligning) begin
          aligning = 1'b0;
          clk_div = 1'b0;
          #(align_ns) clk_div = 1'b1;
        end else begin
          clk_div = ~clk_div;
        end
      end
    end
  end

endmodule
