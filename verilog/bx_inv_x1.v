// bx_inv_x1: behavioural model of the bx336 cell. Written by char/verilog.py; do not edit.
// specify delays: cell_rise and cell_fall of bx336_typ_1p20V_25C.lib at the middle table entry,
// index_1[2] = 0.16 ns input slew and index_2[2] = 0.012 pF load.
`timescale 1ns/1ps
`celldefine
module bx_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.108858, 0.101473);  // negative_unate; (rise, fall) of Y
  endspecify
endmodule
`endcelldefine
