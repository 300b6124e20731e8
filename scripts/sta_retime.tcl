# Each kept path timed again with the other arcs into its stages disabled
read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design $::env(UXTC_TOP)
source [file join [file dirname [info script]] sta_constraints.tcl]
source $::env(UXTC_RETIME)
