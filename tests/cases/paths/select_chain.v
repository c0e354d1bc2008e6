// Mux select behind three buffers, its data input on the select port
module select_chain(s, d, y);
  input s;
  wire s;
  input d;
  wire d;
  output y;
  wire y;
  wire s1;
  wire s2;
  wire s3;
  sky130_fd_sc_hd__buf_1 u1 (
    .A(s),
    .X(s1)
  );
  sky130_fd_sc_hd__buf_1 u2 (
    .A(s1),
    .X(s2)
  );
  sky130_fd_sc_hd__buf_1 u3 (
    .A(s2),
    .X(s3)
  );
  sky130_fd_sc_hd__mux2i_1 u4 (
    .A0(s),
    .A1(d),
    .S(s3),
    .Y(y)
  );
endmodule
