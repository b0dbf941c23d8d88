* cmmf_sum: sum half of the current-mode majority-function full adder
* (thesis sec. 4.4.2, fig. 4.4.4, table 4.4.3). Hand-written schematic.
*  EN low  : MPC precharges X (= SN) high; latch gives S = 0.
*  EN high, PS pulse: MEV connects X to Y; five equal unit nfets sink current
*            from Y: A, B, C once and the inverted carry CON twice (MD0, MD1),
*            so Iy = (A+B+C+2*CON) I. The keeper (INV2 pfet, on while S = 0)
*            sources ~2.5 I: Iy = 2 I -> X stays high (S = 0);
*            Iy >= 3 I -> X falls, the latch flips (S = 1).
*            With CON = !MAJ(A,B,C): S = MAJ(A,B,C,CON,CON) = A ^ B ^ C.
*  SN = X. PS must come after CON is valid (thesis: PS from EN(i+1)).
*  All nfets are nfet_01v8 (standard Vt), not lvt: the 2I/3I window is only 1.5
*  wide, and the lvt nfets' strength against the pfet keeper drifts too much
*  between 1.8 V and 1.2 V. The unit nfets have L 0.25: they track the L 0.15
*  pfet keeper over tt/ss far better than L 0.15 units (docs/cmmf_sum.md).
.subckt cmmf_sum A B C CON EN PS S SN VPWR VGND VPB VNB
* precharge pfet (gate EN), 2 fingers: overpowers INV2's nfet on reset
XMPC0 SN EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPC1 SN EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* evaluate nfet (gate PS), 6 fingers: the series drop stays small at 3 I (faster flip)
XMEV0 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEV1 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEV2 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEV3 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEV4 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEV5 SN PS Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* five equal unit current sources: A, B, C and CON twice (m = 2), L 0.25
XMA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMD0 Y CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMD1 Y CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* INV1: X -> S (n 0.42, p 3 x 0.86: S rises sooner on a flip)
XI1N S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P0 S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XI1P1 S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XI1P2 S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* INV2: S -> X. pfet = keeper / reference current, 4 x 0.65 (about 2.5 I);
* nfet 0.42/0.15 standard Vt: weak enough for MPC to reset the latch
XI2N SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P0 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2P1 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2P2 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2P3 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends cmmf_sum
