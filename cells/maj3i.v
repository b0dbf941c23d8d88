// maj3i: inverting 3-input majority, CON = !MAJ(A,B,C). Power ports are inout.
`timescale 1ps/1ps
module maj3i (input A, input B, input C, output CON,
              inout VPWR, inout VGND, inout VPB, inout VNB);
  assign CON = ~((A & B) | (C & (A | B)));
endmodule
