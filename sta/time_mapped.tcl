# ============================================================================
# time_mapped.tcl : longest path of the mapped design
# ============================================================================
# approxeffort mapping sets liberty_file, netlist_file and top_module first.

# ----------------------------------------------------------------------------
# boundary conditions (inside the slew and load index of every cell)
# ----------------------------------------------------------------------------
set input_slew_ns   0.05
set output_load_pf  0.005

read_liberty $liberty_file
read_verilog $netlist_file
link_design  $top_module

set_input_transition $input_slew_ns  [all_inputs]
set_load             $output_load_pf [all_outputs]

# There is no clock, so the longest path is reported as an unconstrained one.
# The input pin rows name the arc of each cell, which the second computation
# of the path delay looks up.
report_checks -unconstrained -path_delay max -fields {slew cap input_pins} -digits 4

puts "approxeffort timing end"
