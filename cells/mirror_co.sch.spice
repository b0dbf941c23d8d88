* mirror_co: carry half of the conventional 28-transistor mirror adder, hand-written.
*  CON = !(A.B + C.(A+B))  mirror, 10 T; INV CON -> CO, 2 T. With mirror_s: 28 T.
.subckt mirror_co A B C CO CON VPWR VGND VPB VNB
XMN1 CON A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 CON C N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 N2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 N2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 CON A P1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP2 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP3 CON C P2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP4 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP5 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMN13 CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP13 CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends mirror_co
