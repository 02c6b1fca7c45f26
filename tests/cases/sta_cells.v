// XOR2_X1 and FA_X1 sharing their inputs, for OpenSTA (conditional arcs, case analysis).
module sta_cells (a, b, ci, y, s, co);
  input a, b, ci;
  output y, s, co;
  XOR2_X1 u1 (.A(a), .B(b), .Y(y));
  FA_X1 u2 (.A(a), .B(b), .CI(ci), .S(s), .CO(co));
endmodule
