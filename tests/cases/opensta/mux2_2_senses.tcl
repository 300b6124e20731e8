read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design mux2_2_one
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]

# Each sense with its side state held, from S to X
proc print_arrival {name from to} {
  set path_end [lindex [find_timing_paths -path_delay max -${from}_from [get_ports s] -${to}_to [get_ports x] -unconstrained] 0]
  if {$path_end == ""} {
    error "no path for $name"
  }
  puts "UXTC $name [get_property [lindex [get_property $path_end points] end] arrival]"
}

set_case_analysis 0 [get_ports a0]
set_case_analysis 1 [get_ports a1]
print_arrival positive_rise rise rise
print_arrival positive_fall fall fall

set_case_analysis 1 [get_ports a0]
set_case_analysis 0 [get_ports a1]
print_arrival negative_fall rise fall
print_arrival negative_rise fall rise
