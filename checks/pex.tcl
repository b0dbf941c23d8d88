# R+C extraction of one cell (work copy in MAGDIR; the .ext/.sim/.res.ext land there).
#   CELL=<name> MAGDIR=<work dir> magic -dnull -noconsole -rcfile $RC pex.tcl
# Writes MAGDIR/CELL.rc.spice (no flatten: that would drop the ports).
set cell $::env(CELL)
cd $::env(MAGDIR)
addpath $::env(MAGDIR)
if {![file exists $cell.mag] || [catch {load $cell} err]} { puts "PEX_ERROR cannot load $cell.mag"; quit -noprompt }
select top cell
expand
if {[catch {
    # `extract do resistance` segfaults (8.3.629) on a cell without devices
    # (tap, fill): extract once plain, and R+C only if the .ext has devices.
    extract all
    set f [open $cell.ext]; set hasdev [regexp -line {^device } [read $f]]; close $f
    if {$hasdev} {
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice cthresh 0
    if {$hasdev} { ext2spice extresist on }
    ext2spice -o $cell.rc.spice
} err]} { puts "PEX_ERROR $err" } else { puts "PEX_OK $cell.rc.spice" }
quit -noprompt
