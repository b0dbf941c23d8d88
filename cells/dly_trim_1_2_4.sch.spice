* dly_trim_1_2_4: matched delay IN -> OUT with binary-weighted trim bits T0 (1), T1 (2), T2 (4).
* Hand-written schematic of `ixslice leaf dly_trim --weights 1,2,4` (src/cells/dly_trim.cpp).
*  INV1 nfet 2 x 0.50, pfet 4 x 0.86 (IN -> D1)
*  INV2 nfet 0.48, pfet 2 x 0.86 (D1 -> OUT)
*  per trim bit Ti: inverter Ti -> TBi (nfet 0.42, pfet 0.42)
* L 0.15, regular-Vt. Trim bit Ti of weight w hangs w complementary MOS caps on D1 (L 0.28): a pfet
* (W 0.86) with source/drain on Ti, inverted while D1 < VDD - |Vtp|, and an nfet (W 0.42) with
* source/drain on TBi, inverted while D1 > Vtn. Ti high: both add load on D1, one on each half of
* the swing, so D1's rising and falling edges slow alike; Ti low: both stay in depletion. INV1's
* nfet/pfet ratio keeps the rise/fall offset flat over the codes; INV2's nfet sets the offset itself.
* (pfets 0.86 since the HVTP band, docs/frame.md: the nfets went from 0.60/0.65 to 0.50/0.48 with
* them; a 0.50 um nfet shifts more at ss than the 0.6 um ones did.)
.subckt dly_trim_1_2_4 IN OUT T0 T1 T2 VPWR VGND VPB VNB
XMN10 D1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN11 D1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP10 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP11 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP12 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP13 D1 IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMN2 OUT D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XMP20 OUT D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMP21 OUT D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* T0, weight 1
XMNB0 TB0 T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB0 TB0 T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMC0D10 T0 D1 T0 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN0D10 TB0 D1 TB0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
* T1, weight 2
XMNB1 TB1 T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 TB1 T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMC1D10 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN1D10 TB1 D1 TB1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
XMC1D11 T1 D1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN1D11 TB1 D1 TB1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
* T2, weight 4
XMNB2 TB2 T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 TB2 T2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMC2D10 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN2D10 TB2 D1 TB2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
XMC2D11 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN2D11 TB2 D1 TB2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
XMC2D12 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN2D12 TB2 D1 TB2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
XMC2D13 T2 D1 T2 VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.28
XMCN2D13 TB2 D1 TB2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.28
.ends dly_trim_1_2_4
