// enable: self-timed stage enable. ENO rises once EN is high and an evaluate pulse (PC)
// has let the replica of the carry's slowest evaluation complete; ENO falls with EN.
// (The replica's evaluation time is analog: the model flips TE ps after PC rises.)
// Power ports are inout.
`timescale 1ps/1ps
module enable (input EN, input PC, output reg ENO, inout VPWR, inout VGND, inout VPB, inout VNB);
  localparam TE = 300;
  initial ENO = 1'b0;
  always @(EN) if (EN !== 1'b1) ENO = 1'b0;
  always @(posedge PC) if (EN === 1'b1) begin
    #TE if (EN === 1'b1) ENO = 1'b1;
  end
endmodule
