// mirror_co: carry half of the 28T mirror adder. CO = MAJ(A,B,C), CON = !CO. Power ports are inout.
`timescale 1ps/1ps
module mirror_co (input A, input B, input C, output CO, output CON,
                  inout VPWR, inout VGND, inout VPB, inout VNB);
  assign CO = (A & B) | (C & (A | B));
  assign CON = ~CO;
endmodule
