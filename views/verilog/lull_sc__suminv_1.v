// written by python3 -m lullcarry.verilog from build/lib/lull_sc__tt_025C_0v55.lib
// Specify delays are the Liberty's at an input slew of 88.4 ns and a load of 0.00265 pF (index 2 of input slew and 2 of load, from 0).
`timescale 1ns / 1ps
`celldefine
module lull_sc__suminv_1 (SUM_N, A, B, CIN, COUT_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output SUM_N;
    input A;
    input B;
    input CIN;
    input COUT_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign SUM_N = ~((A & B & CIN) | ((A | B | CIN) & COUT_N));

    specify
        (A => SUM_N) = (198.1714, 92.3294);
        (B => SUM_N) = (190.1970, 87.7686);
        (CIN => SUM_N) = (185.7886, 81.9387);
        (COUT_N => SUM_N) = (130.9265, 71.1950);
    endspecify
endmodule
`endcelldefine
