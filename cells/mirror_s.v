// mirror_s: sum half of the 28T mirror adder; CON is the carry half's inverted carry.
// As a gate S = A.B.C + CON.(A+B+C) = MAJ(A,B,C,CON,CON); with CON = !MAJ(A,B,C), as the
// slice wires it, S = A ^ B ^ C.
// Power ports are inout.
`timescale 1ps/1ps
module mirror_s (input A, input B, input C, input CON, output S,
                 inout VPWR, inout VGND, inout VPB, inout VNB);
  assign S = (A & B & C) | (CON & (A | B | C));
endmodule
