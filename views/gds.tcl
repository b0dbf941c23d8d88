# GDS of every row cell by Magic `gds write` (one file per cell, for ORFS ADDITIONAL_GDS).
# Env: WORK = scratch dir with copies of the .mag files, CELLS, OUT = output dir.
cd $env(WORK)
foreach cell $env(CELLS) {
    load $cell
    select top cell
    expand
    if {[catch {gds write $env(OUT)/$cell.gds} e]} { puts "GDS_ERROR $cell: $e" } else { puts "GDS_DONE $cell" }
}
quit -noprompt
