# R+C extraction of one cell (work copy in MAGDIR; the .ext/.sim/.res.ext land there).
#   CELL=<name> MAGDIR=<work dir> magic -dnull -noconsole -rcfile $RC pex.tcl
# Writes MAGDIR/CELL.rc.spice (no flatten: that would drop the ports).
set cell $::env(CELL)
source [file join [file dirname [file normalize [info script]]] rc_extract.tcl]
cd $::env(MAGDIR)
addpath $::env(MAGDIR)
if {![file exists $cell.mag] || [catch {load $cell} err]} { puts "PEX_ERROR cannot load $cell.mag"; quit -noprompt }
select top cell
expand
if {[catch {rc_extract $cell $cell.rc.spice} err]} { puts "PEX_ERROR $err" } else { puts "PEX_OK $cell.rc.spice" }
quit -noprompt
