* pulsegen_sum: the evaluate pulse PS of the sum half (hand-written schematic of
* `ixslice leaf pulsegen --for sum`, src/cells/pulsegen.cpp).
*  EN -> five inverters D1..D5, each three nfet_lvt 0.42 and three pfet 0.86 in series (L 0.28),
*  PCB = NAND(EN, D5); PC = !PCB. The pulse is the delay of D1..D5 (about 5x pulsegen's);
*  EN falling ends it at once (NAND high).
.subckt pulsegen_sum EN PC VPWR VGND VPB VNB
XMN1_0 D1 EN N1_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN1_1 N1_1 EN N1_2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN1_2 N1_2 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP1_0 D1 EN P1_1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP1_1 P1_1 EN P1_2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP1_2 P1_2 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN2_0 D2 D1 N2_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN2_1 N2_1 D1 N2_2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN2_2 N2_2 D1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP2_0 D2 D1 P2_1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP2_1 P2_1 D1 P2_2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP2_2 P2_2 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN3_0 D3 D2 N3_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN3_1 N3_1 D2 N3_2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN3_2 N3_2 D2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP3_0 D3 D2 P3_1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP3_1 P3_1 D2 P3_2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP3_2 P3_2 D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN4_0 D4 D3 N4_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN4_1 N4_1 D3 N4_2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN4_2 N4_2 D3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP4_0 D4 D3 P4_1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP4_1 P4_1 D3 P4_2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP4_2 P4_2 D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN5_0 D5 D4 N5_1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN5_1 N5_1 D4 N5_2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMN5_2 N5_2 D4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP5_0 D5 D4 P5_1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP5_1 P5_1 D4 P5_2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMP5_2 P5_2 D4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
* NAND(EN, D5) -> PCB
XMNA1 PCB EN M VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNA2 M D5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPA1 PCB EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPA2 PCB D5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* output inverter
XMNO PC PCB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPO PC PCB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ends pulsegen_sum
