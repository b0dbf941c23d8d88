# Extract one cell for LVS. The .ext files land next to the .mag, so MAGDIR must be
# a private work copy.  CELL=<name> MAGDIR=<work dir> OUT=<netlist.spice>
set cell $::env(CELL)
cd $::env(MAGDIR)
addpath $::env(MAGDIR)
if {![file exists $cell.mag] || [catch {load $cell} err]} { puts "EXT_ERROR cannot load $cell.mag"; quit -noprompt }
select top cell
expand
if {[catch {
    extract all
    ext2spice lvs
    ext2spice -o $::env(OUT)
} err]} { puts "EXT_ERROR $err" } else { puts "EXT_OK $::env(OUT)" }
quit -noprompt
