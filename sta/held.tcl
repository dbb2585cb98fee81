# Paths timed again with the held inputs quiet
#
# Set these Tcl variables before you source this script:
#   liberty_file, netlist_file, top_module, input_slew, output_load  as for paths.tcl
#   held_slew    transition of the inputs that a path's vector holds, ns
#   held_paths   one item a path: {end end_edge start start_edge held through}, where
#                held lists the held input ports and through the path's pins with
#                their edges, {pin edge pin edge ...}
# A held input does not switch, but OpenSTA still carries its transition
# into the output slew of each gate it reaches, so each path is timed with
# the held inputs at held_slew and the start input at input_slew. The
# script prints each path as paths.tcl does, between
#   path begin <end> <rise|fall>
#   path end <end> <rise|fall>
# then
#   paths <count>

# Read, link and constrain the design
source [file join [file dirname [info script]] setup.tcl]

# Report each path through the same pins with the same edges
foreach item $held_paths {
  lassign $item end edge start start_edge held through
  set_input_transition $input_slew [all_inputs]
  foreach port $held {
    set_input_transition $held_slew [get_ports $port]
  }
  set options [list -${start_edge}_from [get_ports $start]]
  foreach {pin pin_edge} $through {
    lappend options -${pin_edge}_through [get_pins $pin]
  }
  lappend options -${edge}_to [get_ports $end]
  puts "path begin $end $edge"
  report_checks -unconstrained -path_delay max {*}$options \
    -group_path_count 1 -endpoint_path_count 1 -fields {slew input_pins} -digits 6
  puts "path end $end $edge"
}
puts "paths [llength $held_paths]"
