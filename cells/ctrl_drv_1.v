// ctrl_drv_1: non-inverting buffer A -> X (1x drive). Power ports are inout.
`timescale 1ps/1ps
module ctrl_drv_1 (input A, output X, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign X = A;
endmodule
