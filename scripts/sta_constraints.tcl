# Virtual clock and boundary of every design variant
# Inputs switch with a 0.1 ns transition, in the library's time unit, and every output
# drives 10 fF. The 10 ns period leaves every path positive slack, so only the arrival
# matters.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]
