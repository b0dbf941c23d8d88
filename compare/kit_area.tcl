# Areas of a routed block. Env: ODB. Prints AREA lines (um^2): die, core, every instance,
# the logic cells alone (no tap/fill/decap/endcap), and the cell count per master.
read_db $env(ODB)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
proc um2 {r dbu} { expr {double([$r dx]) * [$r dy] / $dbu / $dbu} }
puts [format "AREA die_um2 %.2f" [um2 [$block getDieArea] $dbu]]
puts [format "AREA core_um2 %.2f" [um2 [$block getCoreArea] $dbu]]
set all 0.0; set logic 0.0
array set per {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set all [expr {$all + $a}]
    set name [$m getName]
    incr per($name)
    if {![regexp {tap|fill|decap|endcap|diode} $name]} { set logic [expr {$logic + $a}] }
}
puts [format "AREA cells_all_um2 %.2f" $all]
puts [format "AREA cells_logic_um2 %.2f" $logic]
foreach k [lsort [array names per]] { puts "AREA count $k $per($k)" }
