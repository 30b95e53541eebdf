module fanout (
  input  a,
  input  b,
  input  c,
  output a_n,
  output a_copy,
  output b_n,
  output b_n_east,
  output b_n_west,
  output c_copy
);
  wire b_inverted = ~b;

  assign a_n = ~a;
  assign a_copy = a;

  // one inverted net with a fanout of three
  assign b_n = b_inverted;
  assign b_n_east = b_inverted;
  assign b_n_west = b_inverted;

  // a double inversion that must end as a buffer
  assign c_copy = ~(~c);
endmodule
