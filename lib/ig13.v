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
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.1670, 0.2094);  // positive_unate, when !B&CI
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.1731, 0.2000);  // positive_unate, when B&!CI
    ifnone (A => CO) = (0.1731, 0.2094);  // positive_unate: the worst of the states
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.1497, 0.1946);  // positive_unate, when !B&!CI
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.3127, 0.2851);  // negative_unate, when !B&CI
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.3011, 0.3004);  // negative_unate, when B&!CI
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.1735, 0.1739);  // positive_unate, when B&CI
    ifnone (A => S) = (0.3127, 0.3004);  // non_unate: the worst of the states
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.1694, 0.2045);  // positive_unate, when !A&CI
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.1690, 0.2042);  // positive_unate, when A&!CI
    ifnone (B => CO) = (0.1694, 0.2045);  // positive_unate: the worst of the states
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.1547, 0.1968);  // positive_unate, when !A&!CI
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.3141, 0.2838);  // negative_unate, when !A&CI
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.2958, 0.2967);  // negative_unate, when A&!CI
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.1744, 0.1788);  // positive_unate, when A&CI
    ifnone (B => S) = (0.3141, 0.2967);  // non_unate: the worst of the states
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.1652, 0.1970);  // positive_unate, when !A&B
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.1608, 0.2008);  // positive_unate, when A&!B
    ifnone (CI => CO) = (0.1652, 0.2008);  // positive_unate: the worst of the states
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.1669, 0.2006);  // positive_unate, when !A&!B
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.3016, 0.2849);  // negative_unate, when !A&B
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.2936, 0.2800);  // negative_unate, when A&!B
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.1756, 0.1881);  // positive_unate, when A&B
    ifnone (CI => S) = (0.3016, 0.2849);  // non_unate: the worst of the states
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
    (A => Y) = (0.0588, 0.0552);  // negative_unate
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
    if (B == 1'b0) (A => Y) = (0.1402, 0.1382);  // positive_unate, when !B
    if (B == 1'b1) (A => Y) = (0.0957, 0.0824);  // negative_unate, when B
    ifnone (A => Y) = (0.1402, 0.1382);  // non_unate: the worst of the states
    if (A == 1'b0) (B => Y) = (0.1270, 0.1333);  // positive_unate, when !A
    if (A == 1'b1) (B => Y) = (0.1037, 0.0861);  // negative_unate, when A
    ifnone (B => Y) = (0.1270, 0.1333);  // non_unate: the worst of the states
  endspecify
endmodule
