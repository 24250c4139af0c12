// Divider frequency counter.
//
// A binary counter in the div_ck domain counts divider edges, and its Gray-coded value crosses into
// ref_ck through a two-flop synchroniser. Every 64 reference cycles the difference from the previous
// sample gives the window count, and the sum of the last two windows is nominally 128 at lock.
// restart starts a fresh pair of windows, so the first sum after it covers only new cycles.
module freq_count #(
    parameter int WIDTH = 10
) (
    input  logic             ref_ck,
    input  logic             rst_n,
    input  logic             div_ck,
    input  logic             restart,
    output logic [WIDTH:0]   sum,
    output logic             done
);

    // divider domain
    logic [WIDTH-1:0] div_count;
    logic [WIDTH-1:0] div_gray;
    logic [WIDTH-1:0] div_next;

    assign div_next = div_count + 1'b1;

    // The Gray register is loaded from the next binary value, so exactly one bit changes an edge
    // and the reference domain sees either the old or the new count, never a mix.
    always_ff @(posedge div_ck or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_next;
            div_gray  <= div_next ^ (div_next >> 1);
        end
    end

    // synchroniser
    logic [WIDTH-1:0] sync1;
    logic [WIDTH-1:0] sync2;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= div_gray;
            sync2 <= sync1;
        end
    end

    // Gray to binary
    logic [WIDTH-1:0] count_now;

    for (genvar i = 0; i < WIDTH; i++) begin : g_binary
        assign count_now[i] = ^sync2[WIDTH-1:i];
    end

    // 64-cycle windows
    logic [5:0]       cycle;
    logic [WIDTH-1:0] base;
    logic [WIDTH-1:0] window;
    logic [WIDTH-1:0] window_new;
    logic             primed;

    assign window_new = count_now - base;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= '0;
            base   <= '0;
            window <= '0;
            sum    <= '0;
            primed <= 1'b0;
            done   <= 1'b0;
        end else if (restart) begin
            cycle  <= '0;
            base   <= count_now;
            primed <= 1'b0;
            done   <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            done  <= 1'b0;
            if (cycle == 6'd63) begin
                base   <= count_now;
                window <= window_new;
                sum    <= {1'b0, window_new} + {1'b0, window};
                primed <= 1'b1;
                done   <= primed;
            end
        end
    end

endmodule
