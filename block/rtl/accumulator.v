// Event accumulator: adds the input word to the running total on every qualified event.
module accumulator #(
    parameter WIDTH = 16
) (
    input              clk,
    input              rst_n,
    input              event_raw,
    input              enable,
    input  [WIDTH-1:0] word,
    output [WIDTH-1:0] total
);

    wire event_sync;
    reg  event_seen;
    reg  add;
    reg  [WIDTH-1:0] sum;

    event_frontend frontend (
        .clk       (clk),
        .rst_n     (rst_n),
        .event_raw (event_raw),
        .enable    (enable),
        .event_sync(event_sync)
    );

    // ONE ADD PER RISING EDGE OF THE SYNCHRONISED EVENT
    // The strobe is registered so that its fanout to every bit of the sum
    // starts at a clock edge and does not follow the edge detector.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            event_seen <= 1'b0;
            add        <= 1'b0;
            sum        <= {WIDTH{1'b0}};
        end else begin
            event_seen <= event_sync;
            add        <= event_sync && !event_seen;
            if (add)
                sum <= sum + word;
        end
    end

    assign total = sum;

endmodule
