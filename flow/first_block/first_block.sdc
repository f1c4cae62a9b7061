create_clock -name vclk -period 10
set_input_delay 1.0 -clock vclk [all_inputs]
set_output_delay 1.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell tehvrow_inv_x1 [all_inputs]
set_load 0.01 [all_outputs]
