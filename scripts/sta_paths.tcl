# Longest paths of one mapped design variant and the netlist that OpenSTA linked
source [file join [file dirname [info script]] sta_netlist.tcl]
read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design $::env(UXTC_TOP)
source [file join [file dirname [info script]] sta_constraints.tcl]

# The text format, since the JSON format has no rise and fall marks
report_checks -group_path_count $::env(UXTC_PATH_COUNT) -endpoint_path_count 1 \
  -fields {slew cap input_pins} -digits 6 > $::env(UXTC_REPORT)
print_netlist
