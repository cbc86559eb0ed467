module accumulator(clk, rst_n, event_raw, enable, word, total);
  input clk;
  input rst_n;
  input event_raw;
  input enable;
  input [3:0] word;
  output reg [3:0] total;
  always @(posedge clk) total <= total + word;
endmodule
