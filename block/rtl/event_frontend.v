// Event front end: conditions the raw event, gates it with the enable and synchronises it.
module event_frontend (
    input  clk,
    input  rst_n,
    input  event_raw,
    input  enable,
    output event_sync
);

    wire event_n;
    reg  [1:0] stages;

    // CONDITIONING
    // Synthesis cannot infer hysteresis, so the Schmitt inverter is placed by
    // name. The kit-only block takes the kit's plain inverter instead.
`ifdef KIT_FRONTEND
    (* keep *) sky130_fd_sc_hd__inv_1 condition (
        .A(event_raw),
        .Y(event_n)
    );
`else
    (* keep *) lull_sc__schinv_1 condition (
        .A(event_raw),
        .Y(event_n)
    );
`endif

    // SYNCHRONISER
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], !event_n && enable};
    end

    assign event_sync = stages[1];

endmodule
