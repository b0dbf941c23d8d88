// pulsegen_sum: the sum half's evaluate pulse from the stage enable (`pulsegen --for sum`).
// PC goes high when EN rises and low again after the internal delay chain (PW ps, nominal,
// about 2 ns at tt 1.8 V: the real width is analog; the array bench checks it in situ). EN falling gives no pulse. Power ports are inout.
`timescale 1ps/1ps
module pulsegen_sum (input EN, output reg PC, inout VPWR, inout VGND, inout VPB, inout VNB);
  localparam PW = 3000;
  initial PC = 1'b0;
  always @(posedge EN) begin
    PC = 1'b1;
    #PW PC = 1'b0;
  end
  always @(negedge EN) PC = 1'b0;
endmodule
