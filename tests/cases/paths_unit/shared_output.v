/* One inverter drives two output ports */

module shared_output(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  sky130_fd_sc_hd__clkinv_8 _0_ (
    .A(a),
    .Y(y)
  );
  assign z = y;
endmodule
