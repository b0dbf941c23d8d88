// ctrl_drv_4: non-inverting buffer A -> X (4x drive). Power ports are inout.
`timescale 1ps/1ps
module ctrl_drv_4 (input A, output X, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign X = A;
endmodule
