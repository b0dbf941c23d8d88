# Combinational block: a virtual clock only bounds the input-to-output paths for the flow.
create_clock -name vclk -period 5.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
