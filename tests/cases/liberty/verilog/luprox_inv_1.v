// Inverter for the specify test; 100 ps lies inside every test table
`timescale 1ns / 1ps
module luprox_inv_1 (input A, output Y);
  not (Y, A);
  specify
    (A => Y) = (0.100, 0.100);
  endspecify
endmodule
