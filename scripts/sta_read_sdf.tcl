# Critical path of one design variant from its written SDF
source [file join [file dirname [info script]] sta_critical.tcl]
read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design $::env(UXTC_TOP)
source [file join [file dirname [info script]] sta_constraints.tcl]
read_sdf $::env(UXTC_SDF)
print_critical
print_endpoints
print_limits
