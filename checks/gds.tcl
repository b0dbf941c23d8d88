# Write the GDS of one cell (and its subcells).
#   CELL=<name> MAGDIR=<dir> OUT=<file.gds> magic -dnull -noconsole -rcfile $RC gds.tcl
set cell $::env(CELL)
addpath $::env(MAGDIR)
if {![file exists $::env(MAGDIR)/$cell.mag] || [catch {load $::env(MAGDIR)/$cell} err]} {
    puts "GDS_ERROR cannot load $::env(MAGDIR)/$cell.mag"; quit -noprompt
}
select top cell
expand
if {[catch {gds write $::env(OUT)} err]} { puts "GDS_ERROR $err" } else { puts "GDS_OK $::env(OUT)" }
quit -noprompt
