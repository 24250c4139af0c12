// Two-flop synchroniser. A bus is safe only where at most one bit changes at a time (Gray codes,
// toggles) or where each bit is used on its own.
module sync2 #(
    parameter int WIDTH = 1
) (
    input  logic             ck,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
