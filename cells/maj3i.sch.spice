* maj3i: inverting 3-input majority (carry half of the static mf5 adder).
* Hand-written schematic. Ports: inputs A B C; output CON = !MAJ(A,B,C)
* (the inverted carry, fed to mf5_sum and, inverted again, to the next bit).
* Mirror topology (pull-up = pull-down with n -> p), 10 transistors:
*   pull-down  CON -[A]- N1 -[B]- VGND        (A.B)
*              CON -[C]- N2 -[A || B]- VGND    (C.(A+B))
*   pull-up    the same with pfets to VPWR (MAJ is self-dual).
* Every path is a 2-stack: n 0.52 (lvt), p 0.86. Sizing: docs/maj3i.md
.subckt maj3i A B C CON VPWR VGND VPB VNB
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
.ends maj3i
