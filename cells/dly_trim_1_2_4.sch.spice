* dly_trim_1_2_4: matched delay IN -> OUT with binary-weighted trim bits T0 (1), T1 (2), T2 (4).
* Hand-written schematic of `ixslice leaf dly_trim --weights 1,2,4` (src/cells/dly_trim.cpp).
*  INV1 nfet 0.63, pfet 3 x 0.98 (IN -> D1)
*  INV2 nfet 0.42, pfet 2 x 0.98 (D1 -> OUT)
* L 0.15, regular-Vt. Trim bit Ti of weight w hangs w unit pfet gate capacitors on D1 (W 0.98,
* L 0.28), source and drain tied to Ti, body VPB: Ti high -> a cap inverts while D1 is low and
* adds load; Ti low -> it never inverts. A D1 cap slows both output edges; the two inverters have
* the same P/N ratio and INV1 (1.5x INV2) drives its load (INV2, caps, D1 wire) about as fast as INV2
* drives OUT's 5 fF, so rise and fall stay together across corner and supply.
.subckt dly_trim_1_2_4 IN OUT T0 T1 T2 VPWR VGND VPB VNB
XMN1 D1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP10 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
XMP11 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
XMP12 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
XMN2 OUT D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 OUT D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
XMP21 OUT D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
* T0, weight 1
XMC0D10 T0 D1 T0 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
* T1, weight 2
XMC1D10 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC1D11 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
* T2, weight 4
XMC2D10 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D11 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D12 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
XMC2D13 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.28
.ends dly_trim_1_2_4
