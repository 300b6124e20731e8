# Timing and SDF of one mapped design variant
source [file join [file dirname [info script]] sta_critical.tcl]
read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design $::env(UXTC_TOP)
source [file join [file dirname [info script]] sta_constraints.tcl]
print_critical
print_endpoints
print_limits
write_sdf -digits 6 $::env(UXTC_SDF)
