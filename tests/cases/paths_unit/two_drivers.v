/* Two inverters drive one net */

module two_drivers(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _00_;
  sky130_fd_sc_hd__clkinv_8 _0_ (
    .A(a),
    .Y(_00_)
  );
  sky130_fd_sc_hd__clkinv_8 _1_ (
    .A(b),
    .Y(_00_)
  );
  sky130_fd_sc_hd__clkinv_8 _2_ (
    .A(_00_),
    .Y(y)
  );
endmodule
