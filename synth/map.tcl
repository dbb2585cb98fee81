# Inverter chains mapped to one corner library
#
# Run as: yosys -q -l LOG -p "tcl synth/map.tcl LIBERTY NETLIST"
# The library's inverters are matched with extract against the cells that
# read_liberty builds from their Liberty functions, since ABC refuses a
# library whose cells all have one function (it needs a two-input gate to
# map an AIG) and the libraries of a partial build may hold inverters alone.
yosys -import
if {[llength $argv] != 2} {
  error "usage: tcl synth/map.tcl LIBERTY NETLIST"
}
lassign $argv liberty_file netlist_file

# Read the cells as black boxes and the design
read_liberty -lib $liberty_file
read_verilog [file join [file dirname [info script]] chain.v]
synth -top chain_behav

# Build the match patterns from the library functions
design -push
read_liberty -ignore_miss_func $liberty_file
design -stash patterns
design -pop

# Map each inverter, then flatten the kept inverter modules
extract -map %patterns
setattr -mod -unset keep_hierarchy inverter
flatten -noscopeinfo
hierarchy -top chain_behav
opt_clean
stat -liberty $liberty_file
write_verilog -noattr $netlist_file
