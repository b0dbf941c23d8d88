* ctrl_drv_1: non-inverting buffer A -> X (two inverters), 1x output
* stage 1: n 0.42 / p 0.65 ; stage 2: n 0.65 / p 0.86 (one finger each)
.subckt ctrl_drv_1 A X VPWR VGND VPB VNB
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN2 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ends ctrl_drv_1
