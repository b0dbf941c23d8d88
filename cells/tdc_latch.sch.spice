* tdc_latch: sampling latch of the time-to-digital slice (hand-written schematic of
* `ixslice leaf tdc_latch`, src/cells/tdc_latch.cpp). Q = D while STOP is low; Q held from
* STOP rising. INVS STOP -> SB; clocked inverter D -> XB (pfet stack D/STOP, nfet stack SB/D);
* INVF XB -> QF; clocked feedback QF -> XB (pfet stack QF/SB, nfet stack STOP/QF); INVO XB -> Q,
* the output, outside the regenerative loop XB/QF. L 0.15.
.subckt tdc_latch D STOP Q VPWR VGND VPB VNB
XMSN SB STOP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMSP SB STOP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIP1 PI D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIP2 XB STOP PI VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIN2 XB SB NI VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMIN1 NI D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMQFN QF XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMQFP QF XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFP1 PF QF VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFP2 XB SB PF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFN2 XB STOP NF VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMFN1 NF QF VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMQN Q XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMQP Q XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends tdc_latch
