// One INV_X1 between two ports, for OpenSTA.
module sta_inv (a, y);
  input a;
  output y;
  INV_X1 u1 (.A(a), .Y(y));
endmodule
