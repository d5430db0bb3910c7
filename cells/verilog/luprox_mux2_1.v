// luprox_mux2_1: Y = (A0&!S) | (A1&S)
`timescale 1ns / 1ps
`celldefine
module luprox_mux2_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input A0,
    input A1,
    input S,
    output Y
);
  wire s_n, from_a0, from_a1, both;

  // The consensus term keeps Y known while S is unknown and A0 equals A1
  not (s_n, S);
  and (from_a0, A0, s_n);
  and (from_a1, A1, S);
  and (both, A0, A1);
  or (Y, from_a0, from_a1, both);

  // Rise and fall delays are cell_rise and cell_fall at the nominal corner, at an input
  // transition of 0.098 ns and a load of 0.0091 pF, rounded to 1 ps, from a library of every
  // cell on the models of the committed fit report. luprox liberty checks at every write
  // that each lies within the range of its arc's tables.
  specify
    (A0 => Y) = (0.185, 0.214);
    (A1 => Y) = (0.183, 0.216);
    (S => Y) = (0.202, 0.183);
  endspecify
endmodule
`endcelldefine
