# Annexrail sequencer at 10 MHz

current_design annexrail_seq

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
# A fifth of the period on each side. sleep is asynchronous and has its own
# synchronizer, so its budget only keeps the path into the first stage short.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# After the clock tree, post_cts.tcl reads this file again and the clock is
# propagated from then on.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
