// luprox_inv_1: Y = !A
`timescale 1ns / 1ps
`celldefine
module luprox_inv_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input A,
    output Y
);
  not (Y, A);

  // Rise and fall delays are cell_rise and cell_fall at the nominal corner, at an input
  // transition of 0.098 ns and a load of 0.0091 pF, rounded to 1 ps, from a library of every
  // cell on the models of the committed fit report. luprox liberty checks at every write
  // that each lies within the range of its arc's tables.
  specify
    (A => Y) = (0.121, 0.076);
  endspecify
endmodule
`endcelldefine
