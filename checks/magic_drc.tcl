# Batch Magic DRC of one cell (full rule set).
#   CELL=<name> MAGDIR=<dir with CELL.mag> magic -dnull -noconsole -rcfile $RC magic_drc.tcl
# Prints "DRC_RULE <count> <why>" per rule and "DRC_TOTAL <n>" (the sum of boxes from
# `drc listall why` over the cell and a 10 um margin; `drc list count total` is unreliable in 8.3.629).
set cell $::env(CELL)
set magdir $::env(MAGDIR)
drc off
addpath $magdir
# a missing file makes `load` create an empty cell (0 errors): refuse that
if {![file exists $magdir/$cell.mag] || [catch {load $magdir/$cell} err]} {
    puts "DRC_ERROR cannot load $magdir/$cell.mag"; puts "DRC_TOTAL -1"; quit -noprompt
}
select top cell
expand
puts "DRC_BBOX [box values] children=[llength [cellname list children]]"
# `drc check` rechecks, and `drc listall why` lists, only what lies under the box. A width error's
# box can lie outside the shape (0.05 um met1 at the cell edge: met1.1 marked beside it, outside the
# cell's bounding box), so check and list a margin of 10 um around the cell (more than any rule distance).
box grow c 10um
drc style drc(full)
drc on
drc check
drc catchup
set total 0
set why [drc listall why]
foreach {msg boxes} $why {
    set n [llength $boxes]
    incr total $n
    puts "DRC_RULE $n $msg"
}
puts "DRC_TOTAL $total"
quit -noprompt
