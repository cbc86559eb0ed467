module group (input a, input b, input c, output s, output k);
  wire inner;
  lull_sc__gcarry2inv_1 carry_out (.G1(a), .P1(b), .G0(a), .P0(b), .CIN(c), .COUT_N(k));
  lull_sc__majinv_1 carry (.A(a), .B(b), .CIN(c), .COUT_N(inner));
  lull_sc__suminv_1 low (.A(a), .B(b), .CIN(c), .COUT_N(inner), .SUM_N(s));
endmodule

module conditioner (input a, output y);
  lull_sc__schinv_1 \schmitt[0]  (.A(a), .Y(y));
endmodule

module accumulator (input [1:0] a, input [1:0] b, input c, output [1:0] s, output k, output y);
  wire middle;
  group \first  (.a(a[0]), .b(b[0]), .c(c), .s(s[0]), .k(middle));
  group second (.a(a[1]), .b(b[1]), .c(middle), .s(s[1]), .k(k));
  conditioner front (.a(c), .y(y));
  sky130_fd_sc_hd__fill_1 FILLER_0 ();
endmodule
