# Extract a routed block's final GDS for LVS. Env: GDS, TOP, WORK (scratch dir; .ext files land here).
cd $env(WORK)
gds read $env(GDS)
load $env(TOP)
select top cell
expand
if {[catch {extract all} e]} { puts "EXT_ERROR extract: $e" }
ext2spice lvs
if {[catch {ext2spice -o $env(WORK)/$env(TOP).spice} e]} { puts "EXT_ERROR ext2spice: $e" }
puts "EXT_DONE"
quit -noprompt
