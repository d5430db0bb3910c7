// luprox_nor2_1: Y = !(A | B)
`timescale 1ns / 1ps
`celldefine
module luprox_nor2_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input A,
    input B,
    output Y
);
  nor (Y, A, B);

  // Rise and fall delays are cell_rise and cell_fall at the nominal corner, at an input
  // transition of 0.098 ns and a load of 0.0091 pF, rounded to 1 ps, from a library of every
  // cell on the models of the committed fit report. luprox liberty checks at every write
  // that each lies within the range of its arc's tables.
  specify
    (A => Y) = (0.207, 0.079);
    (B => Y) = (0.232, 0.085);
  endspecify
endmodule
`endcelldefine
