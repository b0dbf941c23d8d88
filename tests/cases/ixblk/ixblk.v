// ixblk: a small block that uses every ixslice logic row cell (the flow adds our tap,
// endcap and fill cells). A carry stage: a ctrl_drv_4 drives the PC pulse, a ctrl_drv_1
// buffers input a, cmmf_carry evaluates MAJ(a, b, c); its outputs are buffered out and
// captured by a kit flip-flop on clk (kit cells mixed into the same rows).
module ixblk (input clk, input a, input b, input c, input en, input pc,
              output co, output con, output q);
  wire a_b, pc_b, co_i, con_i;
  reg  q_r;
  ctrl_drv_1 u_ina (.A(a),     .X(a_b));
  ctrl_drv_4 u_pc  (.A(pc),    .X(pc_b));
  cmmf_carry u_cm  (.A(a_b), .B(b), .C(c), .EN(en), .PC(pc_b), .CO(co_i), .CON(con_i));
  ctrl_drv_1 u_co  (.A(co_i),  .X(co));
  ctrl_drv_4 u_con (.A(con_i), .X(con));
  always @(posedge clk) q_r <= co_i ^ b;
  assign q = q_r;
endmodule
