# Design limits of the chain netlist
#
# Set these Tcl variables before you source this script:
#   liberty_file  merged library of one corner
#   netlist_file  structural Verilog of module chain (sta/chain.v)
#   input_slew    transition of every input port, ns
#   output_load   load on every output port, pF
# The script prints the max_slew and max_capacitance violators between the
# lines "limits report begin" and "limits report end", then
#   limits violations max_slew <count>
#   limits violations max_capacitance <count>
# With no violator the report between the two lines is empty.
foreach variable {liberty_file netlist_file input_slew output_load} {
  if {![info exists $variable]} {
    error "limits.tcl needs the Tcl variable $variable"
  }
}

# Read and link the design
read_liberty $liberty_file
read_verilog $netlist_file
link_design chain

# Set the input transition and the output loads
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# Report the violators with 6 digits, since 2 round a limit of 0.0005 pF away
puts "limits report begin"
report_check_types -max_slew -max_capacitance -violators -digits 6
puts "limits report end"

# Count the violators, so that an empty report reads as zero and not as lost
puts "limits violations max_slew [sta::max_slew_violation_count]"
puts "limits violations max_capacitance [sta::max_capacitance_violation_count]"
