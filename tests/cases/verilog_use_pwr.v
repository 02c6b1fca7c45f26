// Netlist with supplies (compiled with -DUSE_POWER_PINS): every cell takes VDD/VSS.
module verilog_use_pwr (a, y);
  input a;
  output y;
  wire n1;
  supply1 VDD;
  supply0 VSS;
  INV_X1 u1 (.VDD(VDD), .VSS(VSS), .A(a), .Y(n1));
  INV_X1 u2 (.VDD(VDD), .VSS(VSS), .A(n1), .Y(y));
  TAP tap_1 (.VDD(VDD), .VSS(VSS));
endmodule
