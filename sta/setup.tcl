# Design set-up shared by paths.tcl, held.tcl and limits.tcl
#
# Needs the Tcl variables liberty_file, netlist_file, top_module,
# input_slew (ns) and output_load (pF). Reads and links the top module,
# then sets the input transition on every input and the load on every output.
foreach variable {liberty_file netlist_file top_module input_slew output_load} {
  if {![info exists $variable]} {
    error "the design set-up needs the Tcl variable $variable"
  }
}

# Read and link the design
read_liberty $liberty_file
read_verilog $netlist_file
link_design $top_module

# Set the input transition and the output loads
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
