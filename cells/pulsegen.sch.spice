* pulsegen: evaluate pulse PC from the stage enable EN (hand-written schematic of
* `ixslice leaf pulsegen`, src/cells/pulsegen.cpp).
*  EN -> eleven inverters D1..D11 (nfet_lvt 0.42 / pfet 0.86, L 0.28, the first L 0.15: the delay chain)
*  PCB = NAND(EN, D11); PC = !PCB.  PC rises with EN and falls when D11 (= !EN, delayed) falls,
*  so the pulse width is the delay of D1..D11. EN falling: NAND high at once, no pulse.
.subckt pulsegen EN PC VPWR VGND VPB VNB
XMN1 D1 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 D1 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMN2 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP2 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN3 D3 D2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP3 D3 D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN4 D4 D3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP4 D4 D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN5 D5 D4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP5 D5 D4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN6 D6 D5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP6 D6 D5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN7 D7 D6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP7 D7 D6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN8 D8 D7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP8 D8 D7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN9 D9 D8 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP9 D9 D8 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN10 D10 D9 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP10 D10 D9 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMN11 D11 D10 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMP11 D11 D10 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
* NAND(EN, D11) -> PCB
XMNA1 PCB EN M VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNA2 M D11 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPA1 PCB EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPA2 PCB D11 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* output inverter
XMNO PC PCB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPO PC PCB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ends pulsegen
