`timescale 1ns / 1ps
module luprox_inv_1 (input A, output Y);
  not (Y, A);
endmodule
