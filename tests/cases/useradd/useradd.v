// useradd: an ordinary registered static adder that uses ixslice cells the way a user would:
// instantiated by name, everything else left to ORFS sky130hd on its defaults (kit flip-flops,
// kit tap and fill cells). W-bit ripple carry through maj3i (CON = !MAJ(A,B,C), the inverted
// carry), sums from mf5_sum (S = A^B^C given that CON).
//
// Carry polarity alternates bit by bit (MAJ is self-dual: !MAJ(!a,!b,!c) = MAJ(a,b,c)):
//   even bit: operands and carry-in true     -> maj3i gives the complemented carry-out,
//                                               mf5_sum the true sum;
//   odd bit:  operands complemented (kit inverters after the input flops) and carry-in
//             complemented                   -> maj3i gives the true carry-out,
//                                               mf5_sum the complemented sum, inverted back in
//                                               front of the output flop.
// No inverter sits in the carry chain itself.
//
// ctrl_drv_4 buffers the registered synchronous clear (a control net with fanout W+1).
// dly_trim_1_2_4 delays the registered strobe; its trim inputs are tied to code 000, the code
// its Liberty timing is characterised at (views/README.md).
module useradd #(parameter W = 8) (
  input              clk,
  input  [W-1:0]     a,
  input  [W-1:0]     b,
  input              cin,
  input              clr,
  input              stb,
  output reg [W-1:0] s,
  output reg         cout,
  output reg         stb_q
);
  reg [W-1:0] a_r, b_r;
  reg         cin_r, clr_r, stb_r;
  always @(posedge clk) begin
    a_r   <= a;
    b_r   <= b;
    cin_r <= cin;
    clr_r <= clr;
    stb_r <= stb;
  end

  wire [W:0]   c;      // c[i]: carry into bit i, true for even i, complemented for odd i
  wire [W-1:0] s_raw;  // mf5_sum outputs (complemented on odd bits)
  wire [W-1:0] s_t;    // true sum
  assign c[0] = cin_r;

  genvar i;
  generate
    for (i = 0; i < W; i = i + 1) begin : g_bit
      wire ai = (i % 2) ? ~a_r[i] : a_r[i];
      wire bi = (i % 2) ? ~b_r[i] : b_r[i];
      maj3i   u_c (.A(ai), .B(bi), .C(c[i]), .CON(c[i+1]));
      mf5_sum u_s (.A(ai), .B(bi), .C(c[i]), .CON(c[i+1]), .S(s_raw[i]));
      assign s_t[i] = (i % 2) ? ~s_raw[i] : s_raw[i];
    end
  endgenerate
  wire cout_t = (W % 2) ? ~c[W] : c[W];

  wire clr_b, stb_d;
  ctrl_drv_4     u_clr (.A(clr_r), .X(clr_b));
  dly_trim_1_2_4 u_dly (.IN(stb_r), .OUT(stb_d), .T0(1'b0), .T1(1'b0), .T2(1'b0));

  always @(posedge clk) begin
    if (clr_b) begin
      s    <= {W{1'b0}};
      cout <= 1'b0;
    end else begin
      s    <= s_t;
      cout <= cout_t;
    end
    stb_q <= stb_d;
  end
endmodule
