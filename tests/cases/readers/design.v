// two instances on one resistive net
module top (in, out);
  input in;
  output out;
  wire mid;
  /* driver and
     receiver */
  inv_a u1 (.A(in), .Y(mid));
  buf_a u2 (.A(mid), .X(out));
endmodule
