# OpenSTA: read one ixslice Liberty file, link a netlist of our cells, report paths through them.
# Env: LIB. Run: sta -no_init -no_splash -exit views/sta.tcl
read_liberty $env(LIB)
read_verilog [file dirname [info script]]/sta_top.v
link_design ixsta
create_clock -name pcclk -period 5.0 [get_ports pc]
set_propagated_clock [all_clocks]
# EN -> CO/CON are Liberty clear/preset arcs; OpenSTA skips them unless enabled
set sta_preset_clear_arcs_enabled 1
set_input_delay 0.2 -clock pcclk [get_ports {a b c en t0 t1 t2}]
set_output_delay 0.2 -clock pcclk [get_ports {co con s sn eno pcol s_mf5 s_mir co_mir pss q_tdc}]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
puts "STA_PATH setup_to_A"
report_checks -path_delay max -to [get_pins u4/A] -format full -digits 4
puts "STA_PATH pc_to_co"
report_checks -path_delay max -from [get_pins u4/PC] -through [get_pins u4/CO] -format full_clock_expanded -digits 4
puts "STA_PATH pc_to_con"
report_checks -path_delay max -from [get_pins u4/PC] -through [get_pins u4/CON] -format full_clock_expanded -digits 4
puts "STA_PATH en_clear_to_con"
report_checks -path_delay max -through [get_pins u4/EN] -to [get_ports con] -format full -digits 4
puts "STA_PATH ps_to_s"
report_checks -path_delay max -from [get_pins u11/PS] -through [get_pins u11/S] -format full_clock_expanded -digits 4
puts "STA_PATH setup_to_sum"
report_checks -path_delay max -to [get_pins u11/CON] -format full -digits 4
puts "STA_PATH setup_to_latch"
report_checks -path_delay max -to [get_pins u17/D] -format full -digits 4
foreach p {u7/PC u8/X u9/ENO u12/CON u13/S u14/CO u14/CON u15/S u16/PC u17/Q} {
  puts "STA_PATH through_$p"
  report_checks -path_delay max -through [get_pins $p] -format full -digits 4
}
report_check_types -max_delay -violators
puts "STA_DONE"
