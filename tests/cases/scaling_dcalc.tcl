# OpenSTA's table lookup of one ifvt_inv_1 arc, for tests/test_scaling.py
#
# Set these Tcl variables before you source this script:
#   liberty_file  a library that holds ifvt_inv_1
#   netlist_file  tests/cases/scaling_one.v
#   input_slew    transition of the input, ns
#   output_load   load on the output, pF
read_liberty $liberty_file
read_verilog $netlist_file
link_design one
set_input_transition $input_slew [get_ports a]
set_load $output_load [get_ports y]

# Print 8 digits, since the test compares to 1e-5
report_dcalc -from u1/A -to u1/Y -digits 8
