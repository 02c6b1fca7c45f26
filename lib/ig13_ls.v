// Itera-Guard ig13 level-shifter behavioural models (VddL -> VddH, Y = A), written from the
// level-shifter Liberty files; each module's delays come from one file:
//   LS_DIODE_NOTD_X1: ig13_ls_typ_1p20V_0p60V_25C.lib
//   LS_DIODE_X1: ig13_ls_typ_1p20V_0p40V_25C.lib
// specify delays: Liberty cell_rise/cell_fall at input transition 1.0 ns (of VddL at A), load 0.005 pF;
// they hold at that file's VddL only (the delays grow steeply as VddL falls).
// Supply ports exist only with `define USE_POWER_PINS.
`timescale 1ns/1ps

module LS_DIODE_NOTD_X1 (
`ifdef USE_POWER_PINS
  inout VddL, inout VddH, inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
  specify
    (A => Y) = (87.9663, 70.9095);  // positive_unate, from ig13_ls_typ_1p20V_0p60V_25C.lib
  endspecify
endmodule

module LS_DIODE_X1 (
`ifdef USE_POWER_PINS
  inout VddL, inout VddH, inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
  specify
    (A => Y) = (16.8779, 118.3800);  // positive_unate, from ig13_ls_typ_1p20V_0p40V_25C.lib
  endspecify
endmodule
