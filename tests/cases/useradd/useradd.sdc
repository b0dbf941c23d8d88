# useradd: one clock, 5 ns; inputs and outputs registered, 1 ns external delay each side.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
