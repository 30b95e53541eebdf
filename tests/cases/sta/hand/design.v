// one inverter driving another over a net without resistance
module hand (in);
  input in;
  wire mid;
  wire out;
  inv_a driver (.A(in), .Y(mid));
  inv_a receiver (.A(mid), .Y(out));
endmodule
