// Itera-Guard ig13 behavioural models, written from ig13_typ_1p20V_25C.lib.
// specify delays: Liberty cell_rise/cell_fall at input transition 0.08 ns, load 0.005 pF.
// Supply ports exist only with `define USE_POWER_PINS.
`timescale 1ns/1ps

module INV_X1 (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
  specify
    (A => Y) = (0.0591, 0.0556);  // negative_unate
  endspecify
endmodule

module TAP (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS
`endif

);
endmodule
