* dly_trim_1_2_4: matched delay IN -> OUT with binary-weighted trim bits T0 (1), T1 (2), T2 (4).
* Hand-written schematic of `ixslice leaf dly_trim --weights 1,2,4` (src/cells/dly_trim.cpp).
*  IN -> INV1 (n 0.50 / p 0.98) -> D1 -> INV2 (n 0.63 / p 0.98) -> OUT, L 0.15, regular-Vt nfets.
*  Trim bit Ti of weight w hangs w unit pfet gate capacitors on D1 (W 0.98, L 0.28) and w on OUT
*  (W 0.55, L 0.28), source and drain tied to Ti, body VPB: Ti high -> a cap inverts while its
*  node is low and adds load; Ti low -> it never inverts (overlap and depletion only).
*  Every output edge passes one falling and one rising node, so rise and fall move together;
*  the smaller OUT caps cancel the remaining rise-fall drift per code (checks/sim/trim_bench.py).
.subckt dly_trim_1_2_4 IN OUT T0 T1 T2 VPWR VGND VPB VNB
XMN1 D1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP1 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
XMN2 OUT D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP2 OUT D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
* T0, weight 1
XMC0D10 T0 D1 T0 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC0OUT0 T0 OUT T0 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
* T1, weight 2
XMC1D10 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC1D11 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC1OUT0 T1 OUT T1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
XMC1OUT1 T1 OUT T1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
* T2, weight 4
XMC2D10 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D11 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D12 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D13 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2OUT0 T2 OUT T2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
XMC2OUT1 T2 OUT T2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
XMC2OUT2 T2 OUT T2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
XMC2OUT3 T2 OUT T2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.28
.ends dly_trim_1_2_4
