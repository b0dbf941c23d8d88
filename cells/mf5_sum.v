// mf5_sum: S = MAJ(A,B,C,CON,CON), the 5-input majority with the inverted
// carry counted twice; with CON = !MAJ(A,B,C) it is A ^ B ^ C. Power ports are inout.
`timescale 1ps/1ps
module mf5_sum (input A, input B, input C, input CON, output S,
                inout VPWR, inout VGND, inout VPB, inout VNB);
  assign S = (CON & (A | B | C)) | (A & B & C);
endmodule
