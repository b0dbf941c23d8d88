# Keep every ixslice instance: ctrl_drv_* and dly_trim have buffer functions, and the flow's
# remove_buffers / repair_timing would otherwise delete them (they did in the first run).
source [file join [file dirname [info script]] ix_insts.tcl]
puts "ixslice: dont_touch on [llength $ix_insts] instances"
set_dont_touch $ix_insts
