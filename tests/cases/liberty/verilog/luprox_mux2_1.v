// Mux for the specify test; 250 ps lies inside every test table
`timescale 1ns / 1ps
module luprox_mux2_1 (input A0, input A1, input S, output Y);
  wire s_n, from_a0, from_a1, both;
  not (s_n, S);
  and (from_a0, A0, s_n);
  and (from_a1, A1, S);
  and (both, A0, A1);
  or (Y, from_a0, from_a1, both);
  specify
    (A0 => Y) = (0.250, 0.250);
    (A1 => Y) = (0.250, 0.250);
    (S => Y) = (0.250, 0.250);
  endspecify
endmodule
