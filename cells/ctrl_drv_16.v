// ctrl_drv_16: non-inverting buffer A -> X (16x drive, enable-column driver). Power ports are inout.
`timescale 1ps/1ps
module ctrl_drv_16 (input A, output X, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign X = A;
endmodule
