// cmmf_carry: carry half of the current-mode majority-function full adder.
// Power ports are inout (present, unused), as in every ixslice model.
//  EN low            : precharge, CO = 0, CON = 1 (EN dominates PC).
//  EN high, PC high  : evaluate; if MAJ(A,B,C) the sense latch flips (CO = 1).
//                      The latch can only flip 0 -> 1 during evaluation.
//  EN high, PC low   : CO/CON hold, whatever A, B, C do.
//  CON = ~CO always (CON is the latch's input node X).
`timescale 1ps/1ps
module cmmf_carry (input A, input B, input C, input EN, input PC,
                   output reg CO, output CON,
                   inout VPWR, inout VGND, inout VPB, inout VNB);
  wire maj = (A & B) | (A & C) | (B & C);
  initial CO = 1'bx;              // unknown until the first precharge
  always @(EN or PC or maj)
    if (EN === 1'b0)                    CO = 1'b0;
    else if (EN === 1'b1 && PC === 1'b1 && maj === 1'b1) CO = 1'b1;
  assign CON = ~CO;
endmodule
