// Inverter into a three-input NOR
module inv_nor3(in, b, c, out);
  input in;
  wire in;
  input b;
  wire b;
  input c;
  wire c;
  output out;
  wire out;
  wire x;
  sky130_fd_sc_hd__clkinv_8 u1 (
    .A(in),
    .Y(x)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(x),
    .B(b),
    .C(c),
    .Y(out)
  );
endmodule
