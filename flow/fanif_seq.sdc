# ----------------------------------------------------------------------------
# fanif_seq.sdc : sequencer constraints at the 80 MHz ADC clock
# ----------------------------------------------------------------------------

# Clock
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow times the ideal clock until the tree is built, then sets
# clock_tree_built before it reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers, loads and limits
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_max_fanout 10 [current_design]

# Port budgets
# Inputs (adc_code, start and rst_n) are taken to change 0.5 to 2.5 ns after
# the rising edge at clk, and outputs must settle 2.5 ns before the next one.
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max 2.5 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 2.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
