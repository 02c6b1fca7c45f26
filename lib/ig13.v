// Itera-Guard ig13 behavioural models, written from ig13_typ_1p20V_25C.lib.
// specify delays: Liberty cell_rise/cell_fall at input transition 0.08 ns, load 0.005 pF.
// Conditional Liberty arcs: `if (<sdf_cond>)` paths; `ifnone`: the unconditional (worst) arc.
// Supply ports exist only with `define USE_POWER_PINS.
`timescale 1ns/1ps

module FA_X1 (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS,
`endif
  input A,
  input B,
  input CI,
  output CO,
  output S
);
  assign CO = (A & B) | (CI & (A | B));
  assign S = A ^ B ^ CI;
  specify
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.1646, 0.2046);  // positive_unate, when !B&CI
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.1710, 0.1970);  // positive_unate, when B&!CI
    ifnone (A => CO) = (0.1710, 0.2046);  // positive_unate: the worst of the states
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.1460, 0.1876);  // positive_unate, when !B&!CI
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.3019, 0.2771);  // negative_unate, when !B&CI
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.2936, 0.2925);  // negative_unate, when B&!CI
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.1698, 0.1701);  // positive_unate, when B&CI
    ifnone (A => S) = (0.3019, 0.2925);  // non_unate: the worst of the states
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.1686, 0.2017);  // positive_unate, when !A&CI
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.1681, 0.2025);  // positive_unate, when A&!CI
    ifnone (B => CO) = (0.1686, 0.2025);  // positive_unate: the worst of the states
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.1528, 0.1926);  // positive_unate, when !A&!CI
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.3058, 0.2775);  // negative_unate, when !A&CI
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.2894, 0.2898);  // negative_unate, when A&!CI
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.1715, 0.1752);  // positive_unate, when A&CI
    ifnone (B => S) = (0.3058, 0.2898);  // non_unate: the worst of the states
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.1597, 0.1884);  // positive_unate, when !A&B
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.1554, 0.1918);  // positive_unate, when A&!B
    ifnone (CI => CO) = (0.1597, 0.1918);  // positive_unate: the worst of the states
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.1645, 0.1951);  // positive_unate, when !A&!B
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.2886, 0.2741);  // negative_unate, when !A&B
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.2800, 0.2690);  // negative_unate, when A&!B
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.1718, 0.1843);  // positive_unate, when A&B
    ifnone (CI => S) = (0.2886, 0.2741);  // non_unate: the worst of the states
  endspecify
endmodule

module INV_X1 (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
  specify
    (A => Y) = (0.0600, 0.0564);  // negative_unate
  endspecify
endmodule

module TAP (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS
`endif

);
endmodule

module XOR2_X1 (
`ifdef USE_POWER_PINS
  inout VDD, inout VSS,
`endif
  input A,
  input B,
  output Y
);
  assign Y = A ^ B;
  specify
    if (B == 1'b0) (A => Y) = (0.1356, 0.1298);  // positive_unate, when !B
    if (B == 1'b1) (A => Y) = (0.0977, 0.0842);  // negative_unate, when B
    ifnone (A => Y) = (0.1356, 0.1298);  // non_unate: the worst of the states
    if (A == 1'b0) (B => Y) = (0.1227, 0.1253);  // positive_unate, when !A
    if (A == 1'b1) (B => Y) = (0.1058, 0.0879);  // negative_unate, when A
    ifnone (B => Y) = (0.1227, 0.1253);  // non_unate: the worst of the states
  endspecify
endmodule
