* enable: self-timed stage enable (hand-written schematic of `ixslice leaf enable`,
* src/cells/enable.cpp). ENO rises after a replica of cmmf_carry's slowest evaluation
* (two inputs on against the keeper) has flipped; ENO falls with EN (precharge).
*  X: precharge pfets (gate EN) and evaluate nfets (gate PC) exactly as cmmf_carry;
*     pull-down = two unit input devices (nfet_lvt 0.42/0.15, gate EN: on during evaluation);
*  sense latch as cmmf_carry: INV1 X -> CO, INV2 (keeper) CO -> X;
*  CO loaded with five gate capacitors (~10 fF, twice the carry's bench CO load: the margin);
*  INV3 X -> ENO (= CO), low threshold: ENO rises when X is well past the latch threshold.
.subckt enable EN PC ENO VPWR VGND VPB VNB
XMPC0 X EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPC1 X EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPC2 X EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMEV0 X PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMEV1 X PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMEV2 X PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMR0 S EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMR1 S EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMI1N CO X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMI1P0 CO X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMI1P1 CO X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMI2N X CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XMI2P0 X CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMI2P1 X CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMI2P2 X CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* gate-capacitor loads on CO, channel on the rail (the replica's keeper turns off late: margin)
XMLCN0 VGND CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMLCP0 VPWR CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMLCN1 VGND CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMLCP1 VPWR CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMLCN2 VGND CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMLCP2 VPWR CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMLCN3 VGND CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMLCP3 VPWR CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMLCN4 VGND CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMLCP4 VPWR CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* INV3: X -> ENO (ENO = CO); strong nfet, weak pfet: low threshold, ENO rises when X is well down
XMI3N ENO X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMI3P ENO X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends enable
