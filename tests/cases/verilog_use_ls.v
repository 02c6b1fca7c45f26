// ORFS-style netlist (no supply ports): both level shifters, each into an INV_X1.
module verilog_use_ls (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2;
  LS_DIODE_X1 u1 (.A(a), .Y(n1));
  INV_X1 u2 (.A(n1), .Y(y));
  LS_DIODE_NOTD_X1 u3 (.A(b), .Y(n2));
  INV_X1 u4 (.A(n2), .Y(z));
endmodule
