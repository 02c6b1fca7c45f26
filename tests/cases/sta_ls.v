// A level shifter between a VddL-domain port and an INV_X1 (VddH domain), for OpenSTA: the path
// a -> LS -> INV_X1 -> y crosses both libraries (level-shifter Liberty and the main one).
module sta_ls_x1 (a, y);
  input a;
  output y;
  wire n1;
  LS_DIODE_X1 u1 (.A(a), .Y(n1));
  INV_X1 u2 (.A(n1), .Y(y));
endmodule

module sta_ls_notd (a, y);
  input a;
  output y;
  wire n1;
  LS_DIODE_NOTD_X1 u1 (.A(a), .Y(n1));
  INV_X1 u2 (.A(n1), .Y(y));
endmodule
