// Eight-bit parity tree
module parity8 (
  input  [7:0] d,
  output       p
);
  wire [3:0] first;
  wire [1:0] second;

  // Fold the bits in pairs down to one
  assign first  = d[7:4] ^ d[3:0];
  assign second = first[3:2] ^ first[1:0];
  assign p      = second[1] ^ second[0];
endmodule
