# Keep every ixslice instance: ctrl_drv_1/4 have function "A" (buffers), and the flow's
# remove_buffers / repair_timing would otherwise delete them (they did in the first run).
set ix_insts [get_cells -filter "ref_name =~ ctrl_drv_* || ref_name == cmmf_carry"]
puts "ixslice: dont_touch on [llength $ix_insts] instances"
set_dont_touch $ix_insts
