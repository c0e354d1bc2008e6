/* A nand2_1 with its B pin on a wire that nothing drives */

module undriven(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _00_;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(a),
    .B(_00_),
    .Y(y)
  );
endmodule
