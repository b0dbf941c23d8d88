* ctrl_drv_4: non-inverting buffer A -> X, 4x output
* stage 1: one finger n 0.65 / p 0.86 ; stage 2: four fingers n 0.65 / p 0.86
* (each finger a separate device; every n/p pair shares its gate -> one column)
.subckt ctrl_drv_4 A X VPWR VGND VPB VNB
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2A X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2A X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2B X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2B X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2C X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2C X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2D X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2D X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ends ctrl_drv_4
