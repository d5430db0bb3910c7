// NAND2 for the specify test
`timescale 1ps / 1ps
module luprox_nand2_1 (input A, input B, output Y);
  nand (Y, A, B);
  specify
    (A => Y) = (100, 100);
    (B => Y) = (100, 100);
  endspecify
endmodule
