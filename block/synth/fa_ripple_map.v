// Maps $alu additions into a ripple of the kit's full adder, the kit-only block's carry chain.
//
// The map declines (and the stock $alu map takes over) for subtraction.
(* techmap_celltype = "$alu" *)
module _80_fa_ripple_alu (A, B, CI, BI, X, Y, CO);

    parameter A_SIGNED = 0;
    parameter B_SIGNED = 0;
    parameter A_WIDTH = 1;
    parameter B_WIDTH = 1;
    parameter Y_WIDTH = 1;

    parameter _TECHMAP_CONSTMSK_BI_ = 0;
    parameter _TECHMAP_CONSTVAL_BI_ = 0;

    (* force_downto *)
    input [A_WIDTH-1:0] A;
    (* force_downto *)
    input [B_WIDTH-1:0] B;
    input CI, BI;
    (* force_downto *)
    output [Y_WIDTH-1:0] X, Y, CO;

    wire _TECHMAP_FAIL_ = _TECHMAP_CONSTMSK_BI_ != 1 || _TECHMAP_CONSTVAL_BI_ != 0;

    (* force_downto *)
    wire [Y_WIDTH-1:0] a, b;
    \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) extend_a (.A(A), .Y(a));
    \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) extend_b (.A(B), .Y(b));

    assign X = a ^ b;

    wire [Y_WIDTH:0] carry;
    assign carry[0] = CI;

    genvar i;
    generate
        for (i = 0; i < Y_WIDTH; i = i + 1) begin : bit
            sky130_fd_sc_hd__fa_1 adder (
                .A(a[i]), .B(b[i]), .CIN(carry[i]), .COUT(carry[i + 1]), .SUM(Y[i])
            );
            assign CO[i] = carry[i + 1];
        end
    endgenerate

endmodule
