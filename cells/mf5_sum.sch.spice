* mf5_sum: sum half of the static majority-function adder.
* Hand-written schematic. Ports: inputs A B C CON (CON = !MAJ(A,B,C) from maj3i);
* output S = MAJ(A,B,C,CON,CON), the 5-input majority with the inverted carry
* entering twice (weight 2). With a consistent CON this is S = A ^ B ^ C.
* A 3-of-5 term either holds both CON entries (CON.CON.x = CON.x) or none (A.B.C), so
*   SN = !S has the pull-down  CON.(A+B+C) + A.B.C :
*     SN -[CON]- N3 -[A || B || C]- VGND
*     SN -[A]- N4 -[B]- N5 -[C]- VGND
*   and the same network in pfets to VPWR (MAJ5 is self-dual), then INV: SN -> S.
* CON is not interchangeable with A, B or C (it counts twice). 16 transistors.
* Sizing: docs/mf5_sum.md
.subckt mf5_sum A B C CON S VPWR VGND VPB VNB
XMN1 SN CON N3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN2 N3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN3 N3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN4 N3 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN5 SN A N4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN6 N4 B N5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN7 N5 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP1 SN CON P3 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP2 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP3 P3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP4 P3 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP5 SN A P4 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP6 P4 B P5 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP7 P5 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* output inverter SN -> S
XMN8 S SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP8 S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends mf5_sum
