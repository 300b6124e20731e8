read_liberty $::env(UXTC_LIBERTY)
read_verilog $::env(UXTC_NETLIST)
link_design fa_1_one

# One toggle of one input per clock period, the other inputs held
set period 10
create_clock -name clock -period $period
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_power_activity -input_ports $::env(UXTC_TOGGLE) -activity 1 -duty 0.5
foreach pin $::env(UXTC_HIGH) {
    set_power_activity -input_ports $pin -activity 0 -duty 1
}
foreach pin $::env(UXTC_LOW) {
    set_power_activity -input_ports $pin -activity 0 -duty 0
}

# Internal, switching, leakage and total power in watts
lassign [sta::instance_power [get_cells adder] [sta::cmd_scene]] internal switching leakage total
puts "UXTC period_ns $period internal_w $internal switching_w $switching leakage_w $leakage"
