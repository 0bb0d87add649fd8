# readport: a virtual clock times the ports, since the slice has no registers

create_clock -name vclk -period 2.0
set_input_delay 0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
set_driving_cell -lib_cell camux_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
