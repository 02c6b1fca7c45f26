// Netlist with supplies (compiled with -DUSE_POWER_PINS): the shifters take VddL, VddH and VSS.
module verilog_use_ls_pwr (a, y);
  input a;
  output y;
  wire n1;
  supply1 VDD;
  supply1 VDDL;
  supply0 VSS;
  LS_DIODE_X1 u1 (.VddL(VDDL), .VddH(VDD), .VSS(VSS), .A(a), .Y(n1));
  INV_X1 u2 (.VDD(VDD), .VSS(VSS), .A(n1), .Y(y));
endmodule
