# Worst paths of a mapped design
#
# Set these Tcl variables before you source this script:
#   liberty_file  merged library of one corner
#   netlist_file  structural Verilog of the design (build/yosys/<corner>.v)
#   top_module    its module name
#   input_slew    transition of every input port, ns
#   output_load   load on every output port, pF
# For each output port and each edge at it, the script prints the worst
# unconstrained path that ends there with that edge, between the lines
#   path begin <port> <rise|fall>
#   path end <port> <rise|fall>
# as report_checks writes it with the slew of every pin, then
#   paths <count>

# Read, link and constrain the design
source [file join [file dirname [info script]] setup.tcl]

# Report the worst path to each output port for each output edge
set path_count 0
set names {}
foreach port [all_outputs] {
  lappend names [get_full_name $port]
}
foreach output [lsort $names] {
  foreach edge {rise fall} {
    puts "path begin $output $edge"
    report_checks -unconstrained -path_delay max -${edge}_to [get_ports $output] \
      -group_path_count 1 -endpoint_path_count 1 -fields {slew input_pins} -digits 6
    puts "path end $output $edge"
    incr path_count
  }
}
puts "paths $path_count"
