// Small block for the block timing tests: two sum registers, a kit path into each and a carry chain to a port.
module tiny (clk, rst_n, word, cin, g1, p1, g0, p0, total, carry);
    input        clk, rst_n, word, cin, g1, p1, g0, p0;
    output [1:0] total;
    output       carry;

    wire clk_root, word_buffered, c1;

    sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(clk), .X(clk_root));

    // SUM REGISTERS
    sky130_fd_sc_hd__buf_1 word_buffer (.A(word), .X(word_buffered));
    sky130_fd_sc_hd__dfrtp_1 \sum[0]$_DFF_PN0_  (.CLK(clk_root), .D(word_buffered), .RESET_B(rst_n), .Q(total[0]));
    sky130_fd_sc_hd__dfrtp_1 \sum[1]$_DFF_PN0_  (.CLK(clk_root), .D(total[0]), .RESET_B(rst_n), .Q(total[1]));

    // CARRY CHAIN
    lull_sc__gcarry2inv_1 first (.G1(g1), .P1(p1), .G0(g0), .P0(p0), .CIN(cin), .COUT_N(c1));
    lull_sc__gcarry2inv_1 second (.G1(g1), .P1(p1), .G0(g0), .P0(p0), .CIN(c1), .COUT_N(carry));

endmodule
