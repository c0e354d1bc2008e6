/* A nand2_1 into a clkinv_8, its side pin a nand2_1 of the start and a third input */

module tiny(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire _00_;
  wire _01_;
  wire _02_;
  sky130_fd_sc_hd__clkinv_8 _0_ (
    .A(a),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(_00_),
    .B(_01_),
    .Y(_02_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(b),
    .Y(_01_)
  );
  sky130_fd_sc_hd__clkinv_8 _3_ (
    .A(_02_),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(b),
    .B(c),
    .Y(z)
  );
endmodule
