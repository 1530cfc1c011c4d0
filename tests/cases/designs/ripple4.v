// Four-bit ripple-carry adder of full adders
module full_adder (
  input  a,
  input  b,
  input  ci,
  output s,
  output co
);
  assign s  = a ^ b ^ ci;
  assign co = (a & b) | (b & ci) | (a & ci);
endmodule

module ripple4 (
  input  [3:0] a,
  input  [3:0] b,
  input        ci,
  output [3:0] s,
  output       co
);
  wire [4:0] carry;

  assign carry[0] = ci;
  assign co = carry[4];

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
      full_adder adder (
        .a(a[bit_index]), .b(b[bit_index]), .ci(carry[bit_index]),
        .s(s[bit_index]), .co(carry[bit_index + 1])
      );
    end
  endgenerate
endmodule
