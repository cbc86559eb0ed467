// written by python3 -m lullcarry.verilog from build/lib/lull_sc__tt_025C_0v55.lib
// Specify delays are the Liberty's at an input slew of 88.4 ns and a load of 0.00265 pF (index 2 of input slew and 2 of load, from 0).
`timescale 1ns / 1ps
`celldefine
module lull_sc__gcarry2inv_1 (COUT_N, G1, P1, G0, P0, CIN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output COUT_N;
    input G1;
    input P1;
    input G0;
    input P0;
    input CIN;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign COUT_N = ~(G1 | (((CIN & P0) | G0) & P1));

    specify
        (G1 => COUT_N) = (218.3827, 67.4210);
        (P1 => COUT_N) = (113.6835, 77.3017);
        (G0 => COUT_N) = (174.8048, 82.0204);
        (P0 => COUT_N) = (202.0607, 95.7206);
        (CIN => COUT_N) = (191.9573, 91.3156);
    endspecify
endmodule
`endcelldefine
