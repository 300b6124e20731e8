# Critical path of the linked design, as arrival in ns and cell stages
proc print_critical {} {
  set path_end [lindex [find_timing_paths -path_delay max] 0]
  if {$path_end == ""} {
    error "no timed path"
  }

  # one stage per cell output on the path
  set stages 0
  set arrival 0
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    set arrival [get_property $point arrival]
    if {[get_property $pin is_port] == 0 && [get_property $pin direction] == "output"} {
      incr stages
    }
  }
  set start [get_full_name [get_property [lindex [get_property $path_end points] 0] pin]]
  set end [get_full_name [get_property [lindex [get_property $path_end points] end] pin]]
  puts "UXTC_CRITICAL $arrival $stages $start $end"
}

# Latest rise and fall arrival at each output port, in ns
proc print_endpoints {} {
  foreach port [get_ports -filter "direction == output" *] {
    foreach edge {rise fall} {
      set path_end [lindex [find_timing_paths -path_delay max -${edge}_to $port] 0]
      if {$path_end == ""} {
        continue
      }
      set arrival [get_property [lindex [get_property $path_end points] end] arrival]
      puts "UXTC_ENDPOINT [get_full_name $port]/$edge $arrival"
    }
  }
}

# Pins past the library's max_capacitance or max_transition, where OpenSTA extrapolates
# a table without a warning
proc print_limits {} {
  puts "UXTC_LIMITS [sta::max_capacitance_violation_count] [sta::max_slew_violation_count]"

  # OpenSTA's own list of each pin, its value and its limit. Every line of the report goes
  # out tagged, so that uxtc refuses a line that it does not know.
  foreach check {max_capacitance max_slew} {
    sta::redirect_string_begin
    report_check_types -$check -violators -digits 6 -no_line_splits
    set report [sta::redirect_string_end]
    foreach line [split $report "\n"] {
      if {[string trim $line] != ""} {
        puts "UXTC_CHECK $check $line"
      }
    }
  }
}
