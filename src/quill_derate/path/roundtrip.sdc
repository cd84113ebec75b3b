create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 0.5 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs
set_input_transition 0.1 $data_inputs

set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
