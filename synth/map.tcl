# Design mapped to one corner library with ABC
#
# Run as: yosys -q -l LOG -p "tcl synth/map.tcl LIBERTY PLACEHOLDER DESIGN TOP NETLIST"
# DESIGN is the Verilog file (synth/adder.v) and TOP its top module.
# ABC's &nf mapper crashes on a library without a buffer, which the ifvt
# libraries lack, so PLACEHOLDER offers ABC a buffer cell of its own. The
# mapped netlist must not use it; ifvtlut.synth fails the corner if it does.
# ABC runs with its default script for -liberty and no other option.
yosys -import
if {[llength $argv] != 5} {
  error "usage: tcl synth/map.tcl LIBERTY PLACEHOLDER DESIGN TOP NETLIST"
}
lassign $argv liberty_file placeholder_file design_file top netlist_file

# Read the cells as black boxes and the design
read_liberty -lib $liberty_file
read_liberty -lib $placeholder_file
read_verilog $design_file
synth -top $top

# Map each kept block, then flatten them
abc -liberty $liberty_file -liberty $placeholder_file
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
hierarchy -top $top

# Name instances u<N> and inner nets n<N>, keeping the port names
yosys rename -hide w:* x:* %d
opt_clean -purge
yosys rename -enumerate -pattern u% c:*
yosys rename -enumerate -pattern n% w:* x:* %d
stat -liberty $liberty_file
write_verilog -noattr -noexpr $netlist_file
