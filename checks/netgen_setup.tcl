# netgen setup of the leaf and array LVS (checks/lvs.sh): the kit's sky130A_setup.tcl, then W and L
# of the library's devices matched to 0.01 % instead of the kit's 1 %. A layout and its
# hand-written schematic carry the same grid values, so an intact cell matches exactly; one
# 0.005 um grid step on any device is caught, also in a merged parallel stack (16 x 0.86 um:
# 0.03 %). The routed block (views/block_check.sh) keeps the kit's setup for the kit's cells.
source $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" tolerance {w 0.0001} {l 0.0001} }
    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" tolerance {w 0.0001} {l 0.0001} }
}
