# R+C extraction of one leaf (recipe section 5). Env: CELL, WORK (a scratch dir holding a copy of CELL.mag).
# Output: $WORK/$CELL.rc.spice (extresist R + C, ports kept: no flatten).
set cell $env(CELL)
set work $env(WORK)
cd $work
load $cell
select top cell
extract do resistance
if {[catch {extract all} e]} { puts "PEX_ERROR extract: $e" }
ext2sim labels on
if {[catch {ext2sim} e]} { puts "PEX_ERROR ext2sim: $e" }
extresist tolerance 10
if {[catch {extresist all} e]} { puts "PEX_ERROR extresist: $e" }
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
if {[catch {ext2spice -o $work/$cell.rc.spice} e]} { puts "PEX_ERROR ext2spice: $e" }
puts "PEX_DONE $cell"
quit -noprompt
