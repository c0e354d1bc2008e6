/* Two inverters in a ring */

module loop(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _00_;
  wire _01_;
  sky130_fd_sc_hd__clkinv_8 _0_ (
    .A(_01_),
    .Y(_00_)
  );
  sky130_fd_sc_hd__clkinv_8 _1_ (
    .A(_00_),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(_01_),
    .Y(y)
  );
endmodule
