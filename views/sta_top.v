// Gate-level netlist of ixslice cells only, for the OpenSTA read check (views/sta.tcl).
module ixsta (input a, input b, input c, input en, input pc, output co, output con);
  wire a1, a2, pcb, co_i, con_i;
  ctrl_drv_1 u1 (.A(a),     .X(a1));
  ctrl_drv_4 u2 (.A(a1),    .X(a2));
  ctrl_drv_4 u3 (.A(pc),    .X(pcb));
  cmmf_carry u4 (.A(a2), .B(b), .C(c), .EN(en), .PC(pcb), .CO(co_i), .CON(con_i));
  ctrl_drv_1 u5 (.A(co_i),  .X(co));
  ctrl_drv_4 u6 (.A(con_i), .X(con));
endmodule
