// dly_trim_1_2_4: matched delay buffer OUT = IN. T0..T2 (weights 1, 2, 4) trim the delay
// (analog; not modelled: the model has a fixed nominal delay of zero). Power ports are inout.
`timescale 1ps/1ps
module dly_trim_1_2_4 (input IN, output OUT, input T0, input T1, input T2,
                       inout VPWR, inout VGND, inout VPB, inout VNB);
  assign OUT = IN;
endmodule
