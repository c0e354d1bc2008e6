// Inverter, three-input NOR, inverter
module inv_nor3_inv(in, b, c, out);
  input in;
  wire in;
  input b;
  wire b;
  input c;
  wire c;
  output out;
  wire out;
  wire x;
  wire z;
  sky130_fd_sc_hd__clkinv_8 u1 (
    .A(in),
    .Y(x)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(x),
    .B(b),
    .C(c),
    .Y(z)
  );
  sky130_fd_sc_hd__clkinv_8 u3 (
    .A(z),
    .Y(out)
  );
endmodule
