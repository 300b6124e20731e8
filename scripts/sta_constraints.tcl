# Virtual clock and boundary of every design variant
# Inputs switch with a 0.1 ns transition, in the library's time unit, and every output
# drives 10 fF. The period does not enter the arrival, and 100 ns keeps every variant's
# slack positive.
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]
