// One clkinv_8 between two ports: the design for the max_capacitance / max_transition test.
module limits (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(y));
endmodule
