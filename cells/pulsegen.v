// pulsegen: evaluate pulse from the stage enable. PC goes high when EN rises and low
// again after the internal delay chain (PW ps, nominal: the real width is analog and
// checked by checks/sim/pulse_bench.py). EN falling gives no pulse. Power ports are inout.
`timescale 1ps/1ps
module pulsegen (input EN, output reg PC, inout VPWR, inout VGND, inout VPB, inout VNB);
  localparam PW = 800;
  initial PC = 1'b0;
  always @(posedge EN) begin
    PC = 1'b1;
    #PW PC = 1'b0;
  end
  always @(negedge EN) PC = 1'b0;
endmodule
