// cmmf_sum: sum half of the current-mode majority-function full adder.
// Power ports are inout (present, unused), as in every ixslice model.
//  EN low            : precharge, S = 0, SN = 1 (EN dominates PS).
//  EN high, PS high  : evaluate; if MAJ(A,B,C,CON,CON) (A+B+C+2*CON >= 3)
//                      the sense latch flips (S = 1). Only 0 -> 1 during evaluation.
//  EN high, PS low   : S/SN hold, whatever A, B, C, CON do.
//  With CON = !MAJ(A,B,C) (from cmmf_carry), S = A ^ B ^ C. SN = ~S always.
`timescale 1ps/1ps
module cmmf_sum (input A, input B, input C, input CON, input EN, input PS,
                 output reg S, output SN,
                 inout VPWR, inout VGND, inout VPB, inout VNB);
  wire maj5 = (CON & (A | B | C)) | (A & B & C);
  initial S = 1'bx;               // unknown until the first precharge
  always @(EN or PS or maj5)
    if (EN === 1'b0)                                       S = 1'b0;
    else if (EN === 1'b1 && PS === 1'b1 && maj5 === 1'b1) S = 1'b1;
  assign SN = ~S;
endmodule
