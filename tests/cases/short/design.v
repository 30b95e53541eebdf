// written by hopdelay cases from tests/cases/short.toml
module short (in_inv4_0p1, in_inv4_1, in_buf8_0p1, in_buf8_1);
  input in_inv4_0p1;
  input in_inv4_1;
  input in_buf8_0p1;
  input in_buf8_1;
  wire w_inv4_0p1;
  wire o_inv4_0p1_1;
  wire w_inv4_1;
  wire o_inv4_1_1;
  wire w_buf8_0p1;
  wire o_buf8_0p1_1;
  wire w_buf8_1;
  wire o_buf8_1_1;
  sg13g2_inv_4 d_inv4_0p1 (.A(in_inv4_0p1), .Y(w_inv4_0p1));
  sg13g2_inv_4 r_inv4_0p1_1 (.A(w_inv4_0p1), .Y(o_inv4_0p1_1));
  sg13g2_inv_4 d_inv4_1 (.A(in_inv4_1), .Y(w_inv4_1));
  sg13g2_inv_4 r_inv4_1_1 (.A(w_inv4_1), .Y(o_inv4_1_1));
  sg13g2_buf_8 d_buf8_0p1 (.A(in_buf8_0p1), .X(w_buf8_0p1));
  sg13g2_buf_8 r_buf8_0p1_1 (.A(w_buf8_0p1), .X(o_buf8_0p1_1));
  sg13g2_buf_8 d_buf8_1 (.A(in_buf8_1), .X(w_buf8_1));
  sg13g2_buf_8 r_buf8_1_1 (.A(w_buf8_1), .X(o_buf8_1_1));
endmodule
