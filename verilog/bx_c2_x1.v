// bx_c2_x1: behavioural model of the bx336 cell. Written by char/verilog.py; do not edit.
// specify delays: cell_rise and cell_fall of bx336_typ_1p20V_25C.lib at the middle table entry,
// index_1[2] = 0.16 ns input slew and index_2[2] = 0.012 pF load.
`timescale 1ns/1ps
`celldefine
module bx_c2_x1 (A, B, Q);
  input A;
  input B;
  output Q;
  reg IQ;  // statetable ("A B", "IQ"): L L : - : L, H H : - : H, L H : - : N, H L : - : N
  always @(A or B)
    IQ = (A & B) | (IQ & ~(~A & ~B));
  assign Q = IQ;
  specify
    (A => Q) = (0.234696, 0.364506);  // rise: cell_rise when "B"; fall: cell_fall when "!B"
    (B => Q) = (0.241669, 0.373865);  // rise: cell_rise when "A"; fall: cell_fall when "!A"
  endspecify
endmodule
`endcelldefine
