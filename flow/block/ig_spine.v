// IG_SPINE: a slice of the read-out's hit-sum logic, written in library cells (upper-case names:
// the kit LVS reads CDL names in upper case). It uses every row cell: INV_X1, XOR2_X1, FA_X1, and
// TAP (placed by the flow, tapcell and filler).
//
//   hit_n[6:0]  active-low hits of seven discriminators; INV_X1 makes them active-high (h)
//   cnt[2:0]    the number of hits, 0..7: a 7:3 counter of four FA_X1 in carry-save form
//               (fa0, fa1 add three hits each, fa2 the two sums and h[6], fa3 the three carries)
//   par         the parity of the hits from a tree of six XOR2_X1, independent of the counter
//   ok          1 while cnt[0] (the counter's parity) equals par: XOR2_X1 + INV_X1 (an XNOR)
//
// Hand-instantiated, every instance written out (the flow counts them from this file), because
// synthesis cannot map onto this library: its single-output logic cells, INV_X1 and XOR2_X1, are
// both linear (affine) functions, so no composition of them makes AND or OR (not a complete basis),
// and FA_X1 has two outputs. Yosys 0.69's ABC says so: on INV_X1 + XOR2_X1 "Library with only 2
// cell classes cannot be used"; with FA_X1 added it reports "multi-output cells" and its mapper
// stops ("ABC failed with status B"). Yosys keeps every instance here (each drives an output).
module IG_SPINE (
    input  wire [6:0] hit_n,
    output wire [2:0] cnt,
    output wire       par,
    output wire       ok
);
  wire [6:0] h;
  wire s0, c0, s1, c1, c2;
  wire p01, p23, p45, p0123, p456, diff;

  INV_X1 ui0 (.A(hit_n[0]), .Y(h[0]));
  INV_X1 ui1 (.A(hit_n[1]), .Y(h[1]));
  INV_X1 ui2 (.A(hit_n[2]), .Y(h[2]));
  INV_X1 ui3 (.A(hit_n[3]), .Y(h[3]));
  INV_X1 ui4 (.A(hit_n[4]), .Y(h[4]));
  INV_X1 ui5 (.A(hit_n[5]), .Y(h[5]));
  INV_X1 ui6 (.A(hit_n[6]), .Y(h[6]));

  FA_X1 fa0 (.A(h[0]), .B(h[1]), .CI(h[2]), .S(s0), .CO(c0));
  FA_X1 fa1 (.A(h[3]), .B(h[4]), .CI(h[5]), .S(s1), .CO(c1));
  FA_X1 fa2 (.A(s0), .B(s1), .CI(h[6]), .S(cnt[0]), .CO(c2));
  FA_X1 fa3 (.A(c0), .B(c1), .CI(c2), .S(cnt[1]), .CO(cnt[2]));

  XOR2_X1 ux0 (.A(h[0]), .B(h[1]), .Y(p01));
  XOR2_X1 ux1 (.A(h[2]), .B(h[3]), .Y(p23));
  XOR2_X1 ux2 (.A(h[4]), .B(h[5]), .Y(p45));
  XOR2_X1 ux3 (.A(p01), .B(p23), .Y(p0123));
  XOR2_X1 ux4 (.A(p45), .B(h[6]), .Y(p456));
  XOR2_X1 ux5 (.A(p0123), .B(p456), .Y(par));

  XOR2_X1 ux6 (.A(par), .B(cnt[0]), .Y(diff));
  INV_X1 ui7 (.A(diff), .Y(ok));
endmodule
