// ORFS-style netlist: INV_X1 and TAP instances, TAP unconnected (physical only).
module verilog_use (a, y);
  input a;
  output y;
  wire n1;
  INV_X1 u1 (.A(a), .Y(n1));
  INV_X1 u2 (.A(n1), .Y(y));
  TAP tap_1 ();
endmodule
