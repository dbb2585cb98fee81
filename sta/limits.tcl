# Design limits of a netlist
#
# Set these Tcl variables before you source this script:
#   liberty_file  merged library of one corner
#   netlist_file  structural Verilog of the design (sta/chain.v or build/yosys/<corner>.v)
#   top_module    its module name
#   input_slew    transition of every input port, ns
#   output_load   load on every output port, pF
# The script prints the max_slew and max_capacitance violators between the
# lines "limits report begin" and "limits report end", then
#   limits violations max_slew <count>
#   limits violations max_capacitance <count>
# With no violator the report between the two lines is empty.

# Read, link and constrain the design
source [file join [file dirname [info script]] setup.tcl]

# Report the violators with 6 digits, since 2 round a limit of 0.0005 pF away
puts "limits report begin"
report_check_types -max_slew -max_capacitance -violators -digits 6
puts "limits report end"

# Count the violators, so that an empty report reads as zero and not as lost
puts "limits violations max_slew [sta::max_slew_violation_count]"
puts "limits violations max_capacitance [sta::max_capacitance_violation_count]"
