# adder_cmp: a virtual clock, 0.05 ns input ramps and a few fF on every output
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
set_load 0.008 [get_ports {cout eq}]
