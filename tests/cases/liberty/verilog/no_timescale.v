module luprox_inv_1 (input A, output Y);
  not (Y, A);
  specify
    (A => Y) = (0.020, 0.020);
  endspecify
endmodule
