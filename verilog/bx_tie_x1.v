// bx_tie_x1: behavioural model of the bx336 cell. Written by char/verilog.py; do not edit.
// No timing arcs: the specify block is empty.
`timescale 1ns/1ps
`celldefine
module bx_tie_x1 (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
  specify
  endspecify
endmodule
`endcelldefine
