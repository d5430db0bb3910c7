// NAND2 for the specify test
`timescale 1ps / 1ps
module luprox_nand2_1 (input A, input B, output Y);
  nand (Y, A, B);
  specify
    (A => Y) = (50, 50);
    (B => Y) = (50, 50);
  endspecify
endmodule
