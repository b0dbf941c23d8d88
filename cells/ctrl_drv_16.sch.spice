* ctrl_drv_16: non-inverting buffer A -> X, 16x output (enable-column driver)
* stage 1: four fingers n 0.65 / p 0.86 ; stage 2: sixteen fingers n 0.65 / p 0.86
* (each finger a separate device; every n/p pair shares its gate -> one column)
.subckt ctrl_drv_16 A X VPWR VGND VPB VNB
XN1_0 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1_0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN1_1 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1_1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN1_2 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1_2 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN1_3 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP1_3 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_0 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_0 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_1 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_1 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_2 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_3 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_3 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_4 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_4 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_5 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_5 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_6 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_6 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_7 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_7 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_8 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_8 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_9 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_9 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_10 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_10 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_11 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_11 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_12 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_12 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_13 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_13 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_14 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_14 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XN2_15 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP2_15 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ends ctrl_drv_16
