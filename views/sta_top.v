// Gate-level netlist of ixslice cells only, for the OpenSTA read check (views/sta.tcl).
module ixsta (input a, input b, input c, input en, input pc, input t0, input t1, input t2,
              output co, output con, output s, output sn, output eno, output pcol,
              output s_mf5, output s_mir, output co_mir, output pss, output q_tdc);
  wire a1, a2, pcb, co_i, con_i, ps, pc_p, con_st, con_m;
  ctrl_drv_1     u1  (.A(a),     .X(a1));
  ctrl_drv_4     u2  (.A(a1),    .X(a2));
  ctrl_drv_4     u3  (.A(pc),    .X(pcb));
  cmmf_carry     u4  (.A(a2), .B(b), .C(c), .EN(en), .PC(pcb), .CO(co_i), .CON(con_i));
  ctrl_drv_1     u5  (.A(co_i),  .X(co));
  ctrl_drv_4     u6  (.A(con_i), .X(con));
  pulsegen       u7  (.EN(en),   .PC(pc_p));
  ctrl_drv_16    u8  (.A(pc_p),  .X(pcol));
  enable         u9  (.EN(en),   .PC(pc_p), .ENO(eno));
  dly_trim_1_2_4 u10 (.IN(pcb),  .OUT(ps), .T0(t0), .T1(t1), .T2(t2));
  cmmf_sum       u11 (.A(a2), .B(b), .C(c), .CON(con_i), .EN(en), .PS(ps), .S(s), .SN(sn));
  maj3i          u12 (.A(a2), .B(b), .C(c), .CON(con_st));
  mf5_sum        u13 (.A(a2), .B(b), .C(c), .CON(con_st), .S(s_mf5));
  mirror_co      u14 (.A(a), .B(b), .C(c), .CO(co_mir), .CON(con_m));
  mirror_s       u15 (.A(a), .B(b), .C(c), .CON(con_m), .S(s_mir));
  pulsegen_sum   u16 (.EN(en),   .PC(pss));
  tdc_latch      u17 (.D(ps),    .STOP(pcb), .Q(q_tdc));
endmodule
