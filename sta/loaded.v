// Chains of the eight cells with wire loads (sta/loaded_wires.tcl), instantiated directly: the
// derate scripts' bench beside the mapped design
module loaded (
  input  a1, b1, c1, d1, e1,
  input  a2, b2, c2,
  input  a3, b3, c3, s3, b4, c4,
  input  a5, b5, c5, d5,
  output y1, y2, y3, y4, y5
);
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;

  // nand2_1, clkinv_8 into a wire and a22oi_2, clkinv_8 into a heavy load
  sky130_fd_sc_hd__nand2_1  u1  (.A(a1), .B(b1), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2  (.A(n1), .Y(n2));
  sky130_fd_sc_hd__a22oi_2  u3  (.A1(c1), .A2(n2), .B1(d1), .B2(e1), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 u4  (.A(n3), .Y(y1));

  // a slow edge from a loaded buf_1 into a lightly loaded clkinv_8
  sky130_fd_sc_hd__buf_1    u5  (.A(a2), .X(n4));
  sky130_fd_sc_hd__clkinv_8 u6  (.A(n4), .Y(n5));
  sky130_fd_sc_hd__nor3_4   u7  (.A(n5), .B(b2), .C(c2), .Y(y2));

  // xnor2_1, mux2i_1, the full adder's carry and a buffer
  sky130_fd_sc_hd__xnor2_1  u8  (.A(a3), .B(b3), .Y(n6));
  sky130_fd_sc_hd__mux2i_1  u9  (.A0(n6), .A1(c3), .S(s3), .Y(n7));
  sky130_fd_sc_hd__fa_1     u10 (.A(n7), .B(b4), .CIN(c4), .COUT(n8), .SUM(y4));
  sky130_fd_sc_hd__buf_1    u11 (.A(n8), .X(y3));

  // nand2_1 and nor3_4 into wires, clkinv_8 into 1 pF
  sky130_fd_sc_hd__nand2_1  u12 (.A(a5), .B(b5), .Y(n9));
  sky130_fd_sc_hd__nor3_4   u13 (.A(c5), .B(n9), .C(d5), .Y(n10));
  sky130_fd_sc_hd__clkinv_8 u14 (.A(n10), .Y(y5));
endmodule
