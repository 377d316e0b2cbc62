# Pixel logic constraints
current_design pixel_logic

# configuration clock, 10 MHz
set cfg_period 100.0
create_clock -name cfg_clk -period $cfg_period [get_ports cfg_clk]

# Time the hit path against a virtual crossing clock, because the decision
# flip-flop that launches hit sits in pixel_channel, outside this design.
set ff_period 25.0
create_clock -name clk_ff -period $ff_period

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate the tree once it is built (the flow sources this file again then).
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks cfg_clk]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cfg_clk cfg_in}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports hit]
set_load 0.01 [all_outputs]

# Take no clock-to-Q for the neighbour's cfg_out at the minimum, because its
# cfg_clk can arrive later than ours.
set_input_delay -clock cfg_clk -max 20.0 [get_ports {cfg_in rst_n}]
set_input_delay -clock cfg_clk -min 0.0 [get_ports {cfg_in rst_n}]
set_output_delay -clock cfg_clk -max 20.0 [get_ports {cfg_out inject inject_n}]
set_output_delay -clock cfg_clk -min 0.0 [get_ports {cfg_out inject inject_n}]

# Launch hit at the decision flip-flop's clock-to-Q (slow and fast corners)
# and leave the column 20 ns of the crossing after hit_out.
set_input_delay -clock clk_ff -max 0.5 [get_ports hit]
set_input_delay -clock clk_ff -min 0.1 [get_ports hit]
set_output_delay -clock clk_ff -max 20.0 [get_ports hit_out]
set_output_delay -clock clk_ff -min 0.0 [get_ports hit_out]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
