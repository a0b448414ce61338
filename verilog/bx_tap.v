// bx_tap: behavioural model of the bx336 cell. Written by char/verilog.py; do not edit.
// No timing arcs: the specify block is empty.
`timescale 1ns/1ps
`celldefine
module bx_tap ();
  specify
  endspecify
endmodule
`endcelldefine
