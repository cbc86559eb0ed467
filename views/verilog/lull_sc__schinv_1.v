// written by python3 -m lullcarry.verilog from build/lib/lull_sc__tt_025C_0v55.lib
// Specify delays are the Liberty's at an input slew of 88.4 ns and a load of 0.00265 pF (index 2 of input slew and 2 of load, from 0).
`timescale 1ns / 1ps
`celldefine
module lull_sc__schinv_1 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    assign Y = ~A;

    specify
        (A => Y) = (157.1360, 82.9417);
    endspecify
endmodule
`endcelldefine
