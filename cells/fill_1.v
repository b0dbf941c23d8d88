// fill_1: no logic. Power ports are inout in every ixslice model.
`timescale 1ps/1ps
module fill_1 (inout VPWR, inout VGND, inout VPB, inout VNB);
endmodule
