# Cell count, area and the use of our cells in the routed block. Env: IX_CELLS (our cell names),
# ODB (default: the ixblk block's 6_final.odb); paths from the repo root.
if {[info exists ::env(ODB)]} { read_db $::env(ODB) } else { read_db build/views/orfs/results/sky130hd/ixblk/base/6_final.odb }
set block [ord::get_db_block]
set n 0
array set per {}
set ours $::env(IX_CELLS)
foreach inst [$block getInsts] {
    incr n
    set m [[$inst getMaster] getName]
    if {[lsearch $ours $m] >= 0} { incr per($m) } else { incr per(kit) }
}
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
proc um2 {r dbu} { expr {double([$r dx]) * [$r dy] / $dbu / $dbu} }
puts [format "BLOCK instances %d" $n]
foreach k [lsort [array names per]] { puts [format "BLOCK cell %s %d" $k $per($k)] }
puts [format "BLOCK die_area_um2 %.1f" [um2 $die $dbu]]
puts [format "BLOCK core_area_um2 %.1f" [um2 $core $dbu]]
# all cells, and without tap/endcap/fill/decap (ours and the kit's)
set a 0.0
set logic 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set x [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set a [expr {$a + $x}]
    if {![regexp {^(tap|endcap|fill_.*|sky130_fd_sc_hd__(fill|decap|tapvpwrvgnd)_.*)$} [$m getName]]} {
        set logic [expr {$logic + $x}]
    }
}
puts [format "BLOCK cell_area_um2 %.1f" $a]
puts [format "BLOCK logic_area_um2 %.1f" $logic]
