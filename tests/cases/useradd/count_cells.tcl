# Prints "COUNT <master> <n>" for every master named in $env(MASTERS), counted in $env(ODB).
# Run: ODB=... MASTERS="ctrl_drv_4 ..." openroad -no_init -no_splash -exit count_cells.tcl
read_db $::env(ODB)
foreach m $::env(MASTERS) { set n($m) 0 }
foreach inst [[ord::get_db_block] getInsts] {
  set m [[$inst getMaster] getName]
  if {[info exists n($m)]} { incr n($m) }
}
foreach m $::env(MASTERS) { puts "COUNT $m $n($m)" }
