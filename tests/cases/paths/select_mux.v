// The timed design with a select-decoded 4-to-1 multiplexer (s[0] and its inverse on one a22oi_2)
module datapath (
  input  [3:0] a, b, d,
  input        ci,
  input  [1:0] s,
  output [3:0] sum,
  output       co,
  output       eq,
  output       y,
  output       zero
);
  // adder, its carry out buffered: ABC picks neither fa_1 nor buf_1
  wire [4:0] c;
  assign c[0] = ci;
  sky130_fd_sc_hd__fa_1 fa0 (.A(a[0]), .B(b[0]), .CIN(c[0]), .SUM(sum[0]), .COUT(c[1]));
  sky130_fd_sc_hd__fa_1 fa1 (.A(a[1]), .B(b[1]), .CIN(c[1]), .SUM(sum[1]), .COUT(c[2]));
  sky130_fd_sc_hd__fa_1 fa2 (.A(a[2]), .B(b[2]), .CIN(c[2]), .SUM(sum[2]), .COUT(c[3]));
  sky130_fd_sc_hd__fa_1 fa3 (.A(a[3]), .B(b[3]), .CIN(c[3]), .SUM(sum[3]), .COUT(c[4]));
  sky130_fd_sc_hd__buf_1 cobuf (.A(c[4]), .X(co));

  assign eq = (a == b);

  // 4-to-1 mux: AND-OR-INVERT on s[0] (ABC never picks a22oi_2), an inverting 2-to-1 on s[1]
  wire sn0 = ~s[0];
  wire t0, t1;
  sky130_fd_sc_hd__a22oi_2 lo (.A1(d[0]), .A2(sn0), .B1(d[1]), .B2(s[0]), .Y(t0));
  sky130_fd_sc_hd__a22oi_2 hi (.A1(d[2]), .A2(sn0), .B1(d[3]), .B2(s[0]), .Y(t1));
  assign y = s[1] ? ~t1 : ~t0;

  assign zero = ~|d;
endmodule
