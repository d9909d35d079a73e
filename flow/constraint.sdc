# Band search constraints

current_design band_search

# Clocks
# clk_div runs at 215-250 MHz and is constrained with margin above that.
create_clock -name clk_div -period 3.704 [get_ports clk_div]
create_clock -name clk_ref -period 50.0 [get_ports clk_ref]

# The window gate and its acknowledgement cross through two flops each, and
# the count is read only once the acknowledgement has fallen.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_div}

# Allow for reference and divider jitter
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Follow the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# The divider ends in a 3/0.5 um inverter, about as strong as the smallest buffer.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk_div]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref rst_n cal_start high_side}]

# Time the control inputs against the reference
# cal_start, high_side and rst_n come from the chip's control logic on clk_ref.
set control_inputs [get_ports {rst_n cal_start high_side}]
set_input_delay -clock clk_ref -max 10.0 $control_inputs
set_input_delay -clock clk_ref -min 0.5 $control_inputs

# Time the outputs against the reference
set_output_delay -clock clk_ref -max 10.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# Load the outputs
# Each bank unit hangs 20 um of switch gate (about 30 fF) and its share of the
# bus on its bit, and the bits are binary weighted (8, 4, 2 and 1 units).
set_load 0.27 [get_ports {code[3]}]
set_load 0.15 [get_ports {code[2]}]
set_load 0.09 [get_ports {code[1]}]
set_load 0.06 [get_ports {code[0]}]
set_load 0.01 [get_ports {cal_done cal_fail}]
