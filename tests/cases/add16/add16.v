// 16-bit ripple-carry adder: {CO, S} = A + B + CI, an explicit full-adder chain
// (the same function and carry order as the bit-sliced array).
module add16 (
    input  [15:0] A,
    input  [15:0] B,
    input         CI,
    output [15:0] S,
    output        CO
);
    wire [16:0] c;
    assign c[0] = CI;
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : bit_
            assign S[i]     = A[i] ^ B[i] ^ c[i];
            assign c[i + 1] = (A[i] & B[i]) | (c[i] & (A[i] ^ B[i]));
        end
    endgenerate
    assign CO = c[16];
endmodule
