# The R+C extraction recipe (../shared/recipes/RECIPES.md section 5), shared by checks/pex.tcl
# (one leaf) and compare/kit_pex.tcl (a routed block read from GDS). The current cell must be
# loaded and expanded, the cwd writable (.ext/.sim/.res.ext land there).
#   rc_extract CELL OUT   -> ext2spice netlist OUT of the loaded CELL; raises on error
# `extract do resistance` segfaults (magic 8.3.629) on a cell without devices (tap, fill):
# extract once plain, and R+C only if the cell or one of its subcells has devices.
proc ext_has_devices {cell} {
    set h [open $cell.ext]; set t [read $h]; close $h
    if {[regexp -line {^device } $t]} { return 1 }
    foreach {- sub} [regexp -all -line -inline {^use (\S+) } $t] {
        if {[ext_has_devices $sub]} { return 1 }
    }
    return 0
}

proc rc_extract {cell out} {
    extract all
    set hasdev [ext_has_devices $cell]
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
    ext2spice -o $out
}
