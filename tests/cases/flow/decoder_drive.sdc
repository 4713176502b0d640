# decoder_drive: tens of fF on the word lines, below the max_capacitance of each driver
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.020 [all_outputs]
set_load 0.040 [get_ports {word[2] word[3] word[7] upper_n}]
set_load 0.080 [get_ports {word[4] word[5]}]
