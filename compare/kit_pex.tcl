# R+C extraction of a routed block's final GDS (checks/rc_extract.tcl, the leaves' recipe).
# Env: GDS, TOP, WORK (scratch dir; .ext files land here). Writes WORK/TOP.rc.spice with the
# block's pins (GDS pin labels) and power nets as ports.
source [file join [file dirname [file normalize [info script]]] .. checks rc_extract.tcl]
cd $env(WORK)
gds read $env(GDS)
if {[lsearch [cellname list allcells] $env(TOP)] < 0} { puts "PEX_ERROR no cell $env(TOP) in $env(GDS)"; quit -noprompt }
load $env(TOP)
select top cell
expand
if {[catch {rc_extract $env(TOP) $env(WORK)/$env(TOP).rc.spice} err]} { puts "PEX_ERROR $err" } else { puts "PEX_OK $env(TOP).rc.spice" }
quit -noprompt
