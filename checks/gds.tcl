# Write the GDS of one cell (and its subcells).
#   [GDS_NOHIER=1] CELL=<name> MAGDIR=<dir> OUT=<file.gds> magic -dnull -noconsole -rcfile $RC gds.tcl
set cell $::env(CELL)
addpath $::env(MAGDIR)
if {![file exists $::env(MAGDIR)/$cell.mag] || [catch {load $::env(MAGDIR)/$cell} err]} {
    puts "GDS_ERROR cannot load $::env(MAGDIR)/$cell.mag"; quit -noprompt
}
select top cell
expand
# GDS_NOHIER=1: no hierarchical fix-up geometry in the parent: every cell's layers as
# it writes them alone, as a GDS merge by KLayout or ORFS sees them (lvtn.2 between rows)
if {[info exists ::env(GDS_NOHIER)]} { cif *hier write disable; cif *array write disable }
if {[catch {gds write $::env(OUT)} err]} { puts "GDS_ERROR $err" } else { puts "GDS_OK $::env(OUT)" }
quit -noprompt
