module accumulator(clk, rst_n, event_raw, enable, word, total);
  input clk;
  input rst_n;
  input event_raw;
  input enable;
  input [3:0] word;
  output [3:0] total;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(word[0]),
    .Y(total[0])
  );
  sky130_fd_sc_hd__inv_1 _2_ .A(word[1]), .Y(total[1]);
endmodule
