// IG_SPINE: the issue-2 block, written in library cells (upper-case name: the kit LVS reads
// CDL names in upper case). The library has one logic cell (INV_X1), which ABC cannot map to
// (it wants two cell classes), so the block instantiates
// INV_X1 directly: synthesis keeps every instance (they drive outputs) and maps nothing.
// Each output is a chain of three inverters from a permuted input (y[i] = ~a[(5*i) % 16]),
// so routes cross between the rows.
module IG_SPINE (
    input  wire [15:0] a,
    output wire [15:0] y
);
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : g
      wire n1, n2;
      INV_X1 u0 (.A(a[(5 * i) % 16]), .Y(n1));
      INV_X1 u1 (.A(n1), .Y(n2));
      INV_X1 u2 (.A(n2), .Y(y[i]));
    end
  endgenerate
endmodule
