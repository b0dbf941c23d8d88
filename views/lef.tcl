# LEF of every row cell by Magic `lef write` (no -hide: each pin is its whole connected geometry).
# Env: WORK = scratch dir holding copies of the .mag files, CELLS = cell names, OUT = dir for <cell>.lef.
# LEF class from the cell's role (the generator writes CORE for all): tap -> CORE WELLTAP,
# endcap -> ENDCAP PRE, fill_* -> CORE SPACER, logic -> CORE.
cd $env(WORK)
foreach cell $env(CELLS) {
    load $cell
    select top cell
    if {$cell eq "tap"} {
        property LEFclass "CORE WELLTAP"
    } elseif {$cell eq "endcap"} {
        property LEFclass "ENDCAP PRE"
    } elseif {[string match fill_* $cell]} {
        property LEFclass "CORE SPACER"
    } else {
        property LEFclass "CORE"
    }
    if {[catch {lef write $env(OUT)/$cell.lef} e]} { puts "LEF_ERROR $cell: $e" } else { puts "LEF_DONE $cell" }
}
quit -noprompt
