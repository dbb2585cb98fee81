# Timed paths of the chain netlist
#
# Set these Tcl variables before you source this script:
#   liberty_file  merged library of one corner
#   netlist_file  structural Verilog of module chain (sta/chain.v)
#   input_slew    transition of every input port, ns
#   output_load   load on every output port, pF
# Each path runs from port in_<name> to port out_<name>. The script prints
#   path <name> <rise|fall> <arrival_ns>        per path and input edge
#   through <name> <rise|fall> <pin> ...        the pins of that path, port to port
#   slew <pin> <rise|fall> <ns>                 per switching instance input
#   level <pin> <0|1>                           per instance input tied to a constant

# Read, link and constrain the design
source [file join [file dirname [info script]] setup.tcl]

# Report each path for both input edges, with the pins it passes
set path_count 0
foreach input [get_ports in_*] {
  set input_name [get_full_name $input]
  set name [string range $input_name 3 end]
  set output [get_ports out_$name]
  if {[llength $output] != 1} {
    error "no output port out_$name for input port $input_name"
  }
  foreach edge {rise fall} {
    set path_ends [find_timing_paths -${edge}_from $input -to $output -unconstrained]
    if {[llength $path_ends] != 1} {
      error "found [llength $path_ends] paths from $input_name ($edge) to out_$name"
    }
    set points [get_property [lindex $path_ends 0] points]
    set arrival [get_property [lindex $points end] arrival]
    puts "path $name $edge $arrival"
    set pins {}
    foreach point $points {
      lappend pins [get_full_name [get_property $point pin]]
    }
    puts "through $name $edge [join $pins]"
    incr path_count
  }
}
if {$path_count == 0} {
  error "no in_* input ports in $netlist_file"
}

# Report the slew at every switching input and the level of every constant one
foreach pin [get_pins */*] {
  if {[get_property $pin direction] != "input"} {
    continue
  }
  set level [sta::pin_sim_logic_value $pin]
  if {$level == "X"} {
    foreach edge {rise fall} {
      puts "slew [get_full_name $pin] $edge [get_property $pin slew_max_$edge]"
    }
  } else {
    puts "level [get_full_name $pin] $level"
  }
}
