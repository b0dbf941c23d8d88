# R+C extraction of one cell (work copy in MAGDIR; the .ext/.sim/.res.ext land there).
#   CELL=<name> MAGDIR=<work dir> magic -dnull -noconsole -rcfile $RC pex.tcl
# Writes MAGDIR/CELL.rc.spice (a leaf is not flattened: `flatten -nolabels` would drop the ports).
set cell $::env(CELL)
source [file join [file dirname [file normalize [info script]]] rc_extract.tcl]
cd $::env(MAGDIR)
addpath $::env(MAGDIR)
if {![file exists $cell.mag] || [catch {load $cell} err]} { puts "PEX_ERROR cannot load $cell.mag"; quit -noprompt }
select top cell
expand
# FLATTEN=1 (blocks of subcells): R+C of the flat cell <cell>_flat, top-level labels (ports) only;
# extresist works on one cell, so the lines between leaves get their R only when flat.
set out $cell.rc.spice
if {[info exists ::env(FLATTEN)]} {
    flatten -dotoplabels ${cell}_flat
    load ${cell}_flat
    set cell ${cell}_flat
    select top cell
}
if {[catch {rc_extract $cell $out} err]} { puts "PEX_ERROR $err" } else { puts "PEX_OK $out" }
quit -noprompt
