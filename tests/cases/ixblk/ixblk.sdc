# clk: kit flip-flop. pcclk: the PC evaluate pulse of cmmf_carry (its Liberty clock pin).
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name pcclk -period 5.0 [get_ports pc]
set_input_delay 0.5 -clock pcclk [get_ports {a b c en t0 t1 t2}]
set_output_delay 0.5 -clock pcclk [get_ports {co con s sn eno s_mf5 s_mir co_mir con_st con_mir q q_tdc}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
