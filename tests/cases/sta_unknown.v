// Planted fault: a cell the library does not have (must not pass as a black box).
module sta_inv (a, y);
  input a;
  output y;
  INV_X9 u1 (.A(a), .Y(y));
endmodule
