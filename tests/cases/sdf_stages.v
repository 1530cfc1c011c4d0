// Three stages for the SDF read-back tests, on the cells of unit_cells_T_tt_0p70.lib
module stages (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire n1;

  INV_T inverter (.A(a), .Y(n1));
  MAJI_T majority (.A(n1), .B(b), .C(c), .Y(y));
  AOI21_T and_or (.A1(n1), .A2(b), .B(c), .Y(z));
endmodule
