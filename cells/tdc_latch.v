// tdc_latch: Q = D while STOP is low; Q holds from STOP rising (the TDC's sampling edge).
// Power ports are inout.
`timescale 1ps/1ps
module tdc_latch (input D, input STOP, output reg Q, inout VPWR, inout VGND, inout VPB, inout VNB);
  initial Q = 1'b0;
  always @(D or STOP) if (STOP === 1'b0) Q = D;
endmodule
