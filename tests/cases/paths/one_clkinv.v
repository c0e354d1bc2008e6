// One clkinv_8 from an input port to an output port
module one_clkinv (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(y));
endmodule
