// Maps $alu additions into two-bit carry groups of lull_sc cells with alternating polarity.
//
// Group k covers bits 2k and 2k+1. Even groups are true: they take the
// operands and the true carry, and give complemented sums and the complemented
// carry out. Odd groups are complemented: they take the inverted operands, the
// kill and not-generate signals and the complemented carry, and give true sums
// and the true carry out. Inside each group the carry cell's output is inverted
// once for the upper bit's sum stage, off the group-to-group path.
//
// The map declines (and the stock $alu map takes over) for subtraction
// and odd or single-bit widths.
(* techmap_celltype = "$alu" *)
module _80_lull_alu (A, B, CI, BI, X, Y, CO);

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

    wire _TECHMAP_FAIL_ = Y_WIDTH < 2 || Y_WIDTH % 2 != 0 ||
                          _TECHMAP_CONSTMSK_BI_ != 1 || _TECHMAP_CONSTVAL_BI_ != 0;

    localparam GROUPS = Y_WIDTH / 2;

    // OPERANDS AT THE RESULT WIDTH
    (* force_downto *)
    wire [Y_WIDTH-1:0] a, b;
    \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) extend_a (.A(A), .Y(a));
    \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) extend_b (.A(B), .Y(b));

    assign X = a ^ b;

    // GROUP CARRIES, TRUE INTO EVEN GROUPS AND COMPLEMENTED INTO ODD ONES
    wire [GROUPS:0] carry;
    assign carry[0] = CI;

    genvar k;
    generate
        for (k = 0; k < GROUPS; k = k + 1) begin : group
            localparam LOW = 2 * k;
            localparam HIGH = 2 * k + 1;
            localparam COMPLEMENTED = k % 2;

            wire x_low, y_low, x_high, y_high;
            wire g_low, p_low, g_high, p_high;
            wire inner_n, inner, sum_low_n, sum_high_n;

            if (COMPLEMENTED) begin : operands
                assign x_low = ~a[LOW];
                assign y_low = ~b[LOW];
                assign x_high = ~a[HIGH];
                assign y_high = ~b[HIGH];
                assign g_low = ~(a[LOW] | b[LOW]);
                assign p_low = ~(a[LOW] & b[LOW]);
                assign g_high = ~(a[HIGH] | b[HIGH]);
                assign p_high = ~(a[HIGH] & b[HIGH]);
            end else begin : operands
                assign x_low = a[LOW];
                assign y_low = b[LOW];
                assign x_high = a[HIGH];
                assign y_high = b[HIGH];
                assign g_low = a[LOW] & b[LOW];
                assign p_low = a[LOW] | b[LOW];
                assign g_high = a[HIGH] & b[HIGH];
                assign p_high = a[HIGH] | b[HIGH];
            end

            lull_sc__gcarry2inv_1 gcarry (
                .G1(g_high), .P1(p_high), .G0(g_low), .P0(p_low),
                .CIN(carry[k]), .COUT_N(carry[k + 1])
            );

            lull_sc__majinv_1 carry_low (
                .A(x_low), .B(y_low), .CIN(carry[k]), .COUT_N(inner_n)
            );

            assign inner = ~inner_n;

            lull_sc__suminv_1 sum_low (
                .A(x_low), .B(y_low), .CIN(carry[k]), .COUT_N(inner_n), .SUM_N(sum_low_n)
            );

            lull_sc__suminv_1 sum_high (
                .A(x_high), .B(y_high), .CIN(inner), .COUT_N(carry[k + 1]), .SUM_N(sum_high_n)
            );

            // RESULT AND BIT CARRIES IN TRUE SENSE
            if (COMPLEMENTED) begin : result
                assign Y[LOW] = sum_low_n;
                assign Y[HIGH] = sum_high_n;
                assign CO[LOW] = inner_n;
                assign CO[HIGH] = carry[k + 1];
            end else begin : result
                assign Y[LOW] = ~sum_low_n;
                assign Y[HIGH] = ~sum_high_n;
                assign CO[LOW] = inner;
                assign CO[HIGH] = ~carry[k + 1];
            end
        end
    endgenerate

endmodule
