// Planted fault: a Verilog model of INV_X1 that buffers (Y = A).
`timescale 1ns/1ps
module INV_X1 (input A, output Y);
  assign Y = A;
endmodule
