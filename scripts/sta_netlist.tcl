# Instances and nets of the linked design
# Names are appended rather than listed, since a Tcl list would brace a bus bit such as
# a[3].
proc print_netlist {} {
  foreach cell [get_cells *] {
    puts "UXTC_INSTANCE [get_full_name $cell] [get_property $cell ref_name]"
  }
  foreach port [get_ports *] {
    puts "UXTC_PORT [get_full_name $port] [get_property $port direction]"
  }
  foreach net [get_nets *] {
    set line "UXTC_NET [get_full_name $net]"
    foreach pin [get_pins -of_objects $net] {
      append line " pin=[get_full_name $pin]"
    }
    foreach port [get_ports -of_objects $net] {
      append line " port=[get_full_name $port]"
    }
    puts $line
  }
}
