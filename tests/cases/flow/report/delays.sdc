# External delays, a period too short for the adder, and per-port transitions and loads
create_clock -period 0.3 -name vclk
set_input_delay 0.1 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_input_transition 0.2 [get_ports {a[0] b[0]}]
set_load 0.030 [get_ports {sum[3] cout}]
set_load 0.005 [all_outputs]
set_load 0.030 [get_ports {sum[3] cout}]

