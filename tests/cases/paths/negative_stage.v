// Buffer into four clkinv_8 and the C input of a three-input NOR
module negative_stage(in, b, c, out);
  input in;
  wire in;
  input b;
  wire b;
  input c;
  wire c;
  output out;
  wire out;
  wire s;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  sky130_fd_sc_hd__buf_1 u1 (
    .A(in),
    .X(s)
  );
  sky130_fd_sc_hd__clkinv_8 l1 (
    .A(s),
    .Y(n1)
  );
  sky130_fd_sc_hd__clkinv_8 l2 (
    .A(s),
    .Y(n2)
  );
  sky130_fd_sc_hd__clkinv_8 l3 (
    .A(s),
    .Y(n3)
  );
  sky130_fd_sc_hd__clkinv_8 l4 (
    .A(s),
    .Y(n4)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(b),
    .B(c),
    .C(s),
    .Y(out)
  );
endmodule
