# Magic DRC (drc(full)) of a routed block's final GDS. Env: GDS, TOP, WORK (scratch dir).
# Prints DRC_LISTALL_SUM <n>: the boxes of `drc listall why` added up (recipe: `drc list count`
# is unreliable).
cd $env(WORK)
gds read $env(GDS)
load $env(TOP)
select top cell
expand
# an error box may lie just outside the cell (a too-narrow wire's met1.1 is drawn beside it); the
# check and listall cover only the box
box grow c 10um
drc style drc(full)
drc check
drc catchup
set sum 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr sum $n
    puts "DRC_RULE $n $why"
}
puts "DRC_LISTALL_SUM $sum"
quit -noprompt
