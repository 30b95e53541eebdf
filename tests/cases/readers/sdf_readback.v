module top (in, en, out);
  input in;
  input en;
  output out;
  wire n1;
  wire n2;
  inv_a u1 (.A(in), .Y(n1));
  buf_a u2 (.A(n1), .X(n2));
  and_a u3 (.A(n2), .B(en), .X(out));
endmodule
