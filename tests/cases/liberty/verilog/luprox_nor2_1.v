// NOR2 for the specify test
`timescale 1ns / 1ps
module luprox_nor2_1 (input A, input B, output Y);
  nor (Y, A, B);
  specify
    (A => Y) = (0.100, 0.100);
    (B => Y) = (0.100, 0.100);
  endspecify
endmodule
