// ixblk: a small block that uses every ixslice logic row cell (the flow adds our tap, endcap
// and fill cells). A self-timed adder stage: pulsegen makes the evaluate pulse from en,
// ctrl_drv_16 drives it to cmmf_carry's PC; cmmf_carry evaluates MAJ(a, b, c); dly_trim_1_2_4
// (trim code from pins) delays it to the next enable, from which pulsegen_sum makes the sum pulse
// PS of cmmf_sum (as in the adder array); enable (PC from the external pc
// through a ctrl_drv_4) gives the next stage's ENO. The static adders (maj3i + mf5_sum,
// mirror_co + mirror_s) sit beside it; tdc_latch samples the delayed enable when the carry
// completes (one TDC tap). A kit flip-flop on clk captures a result (kit cells in
// the same rows).
// Every input is driven; mf5_sum and mirror_s take their CON from maj3i and mirror_co.
module ixblk (input clk, input a, input b, input c, input en, input pc,
              input t0, input t1, input t2,
              output co, output con, output s, output sn, output eno,
              output s_mf5, output s_mir, output co_mir, output con_st, output con_mir, output q,
              output q_tdc);
  wire a_b, pc_p, pc_col, pc_b, co_i, con_i, en_n, ps, co_mir_i;
  reg  q_r;
  ctrl_drv_1     u_ina  (.A(a),      .X(a_b));
  pulsegen       u_pg   (.EN(en),    .PC(pc_p));
  ctrl_drv_16    u_pcd  (.A(pc_p),   .X(pc_col));
  ctrl_drv_4     u_pc   (.A(pc),     .X(pc_b));
  cmmf_carry     u_cm   (.A(a_b), .B(b), .C(c), .EN(en), .PC(pc_col), .CO(co_i), .CON(con_i));
  dly_trim_1_2_4 u_dly  (.IN(pc_col), .OUT(en_n), .T0(t0), .T1(t1), .T2(t2));
  pulsegen_sum   u_pgs  (.EN(en_n),  .PC(ps));
  cmmf_sum       u_cs   (.A(a_b), .B(b), .C(c), .CON(con_i), .EN(en), .PS(ps), .S(s), .SN(sn));
  enable         u_en   (.EN(en),    .PC(pc_b),   .ENO(eno));
  maj3i          u_maj  (.A(a_b), .B(b), .C(c),  .CON(con_st));
  mf5_sum        u_mf5  (.A(a_b), .B(b), .C(c), .CON(con_st),  .S(s_mf5));
  mirror_co      u_mco  (.A(a), .B(b), .C(c),  .CO(co_mir_i), .CON(con_mir));
  mirror_s       u_ms   (.A(a), .B(b), .C(c), .CON(con_mir),  .S(s_mir));
  ctrl_drv_1     u_co   (.A(co_i),   .X(co));
  ctrl_drv_4     u_con  (.A(con_i),  .X(con));
  ctrl_drv_1     u_comr (.A(co_mir_i), .X(co_mir));
  tdc_latch      u_tdc  (.D(en_n),   .STOP(co_i), .Q(q_tdc));
  always @(posedge clk) q_r <= co_i ^ b;
  assign q = q_r;
endmodule
