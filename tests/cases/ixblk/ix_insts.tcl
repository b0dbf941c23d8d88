# Sets ix_insts: every instance of an ixslice logic cell, i.e. of a master that is neither a kit
# cell nor one of our tap/endcap/fill cells (sourced by pre_floorplan.tcl and pdn_dont_touch.tcl).
set ix_insts {}
foreach inst [get_cells -quiet -filter "ref_name !~ sky130_*"] {
  if {![regexp {^(tap|endcap|fill_.*)$} [get_property $inst ref_name]]} { lappend ix_insts $inst }
}
