* mirror_s: sum half of the conventional 28-transistor mirror adder, hand-written.
*  SB = !(A.B.C + CON.(A+B+C)) mirror, 14 T; INV SB -> S, 2 T. With mirror_co: 28 T.
.subckt mirror_s A B C CON S VPWR VGND VPB VNB
XMN6 SB CON N3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN7 N3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN8 N3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN9 N3 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN10 SB A N4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN11 N4 B N5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN12 N5 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP6 SB CON P3 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP7 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP8 P3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP9 P3 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP10 SB A P4 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP11 P4 B P5 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP12 P5 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMN14 S SB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP14 S SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends mirror_s
