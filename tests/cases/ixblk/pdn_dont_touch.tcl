# PRE_PDN_TCL / POST_PDN_TCL: odb does not connect the power pins of dont_touch instances,
# so the ixslice instances lose dont_touch for the PDN's global_connect and get it back after.
source [file join [file dirname [info script]] ix_insts.tcl]
if {$::env(IX_PDN_PHASE) eq "pre"} { unset_dont_touch $ix_insts } else { set_dont_touch $ix_insts }
