* cmmf_carry: carry half of the current-mode majority-function full adder
* (thesis sec. 4.4.1, fig. 4.4.3). Hand-written schematic.
*  EN low  : MPC precharges X (= CON) high; latch gives CO = 0.
*  EN high, PC pulse: MEV connects X to S; MA/MB/MC (equal, unit current I each)
*            sink current from S. The latch keeper (INV2 pfet, on while CO = 0)
*            sources ~1.5 I: 0/1 inputs on -> X stays high (CO = 0);
*            2/3 inputs on -> X falls below INV1's threshold, latch flips (CO = 1).
*  CON = X (inverted carry, for the sum half). Sizing rationale: docs/cmmf_carry.md
.subckt cmmf_carry A B C EN PC CO CON VPWR VGND VPB VNB
* precharge pfet (gate EN), 3 fingers: must overpower INV2's weak nfet on reset (down to ss 1.0 V)
XMPC0 CON EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPC1 CON EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPC2 CON EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* evaluate nfet (gate PC), 3 fingers so it does not limit the summed current
XMEV0 CON PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMEV1 CON PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMEV2 CON PC S VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
* three equal current sources (unit current I)
XMA S A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB S B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMC S C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* INV1: X -> CO (n 0.42, p 2 x 0.86: threshold ~0.46-0.49 VDD)
XI1N CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XI1P0 CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XI1P1 CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* INV2: CO -> X. pfet = keeper / reference current (3 x 0.65: 1.55 I at tt 1.8 V);
* nfet weak (l=0.28, the longest gate the frame allows) so the precharge pfet can reset the latch
XI2N CON CO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.28
XI2P0 CON CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2P1 CON CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2P2 CON CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends cmmf_carry
