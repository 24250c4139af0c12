// Reference watchdog in the divider domain.
//
// The ring runs free when the reference stops, so div_ck keeps running and can time the reference.
// A two-bit Gray count of reference edges crosses into div_ck, and any change of it counts as an
// edge. With no edge for TIMEOUT divider cycles stopped rises, and it falls again only after
// RETURNS edges have been seen, which gives a two-flop synchroniser on ref_ck several edges to
// catch it once the reference is back.
module watchdog #(
    parameter int TIMEOUT = 16,
    parameter int RETURNS = 5
) (
    input  logic ref_ck,
    input  logic div_ck,
    input  logic rst_n,
    output logic stopped
);

    // reference edge count
    // A single toggle flop would do while div_ck runs near the reference, but during the band
    // search a slow ring can put div_ck near half the reference (the lowest bands at the slow
    // corner), where it samples the toggle at the same level for longer than the timeout. Four
    // Gray states alias only near a quarter of the reference.
    logic [1:0] ref_gray;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= '0;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    // edge detection
    logic [1:0] ref_seen;
    logic [1:0] ref_last;
    logic       edge_seen;

    sync2 #(.WIDTH(2)) u_sync (
        .ck   (div_ck),
        .rst_n(rst_n),
        .d    (ref_gray),
        .q    (ref_seen)
    );

    assign edge_seen = ref_seen != ref_last;

    // timeout and return
    // The synchroniser and the edge detector take two cycles before the idle count starts, so the
    // count stops two short of TIMEOUT.
    localparam logic [3:0] IDLE_LIMIT = 4'(TIMEOUT - 2);
    localparam logic [2:0] RETURN_LAST = 3'(RETURNS - 1);

    logic [3:0] idle;
    logic [3:0] idle_next;
    logic [2:0] returns;

    assign idle_next = edge_seen ? 4'd0 : (idle == IDLE_LIMIT) ? idle : idle + 1'b1;

    always_ff @(posedge div_ck or negedge rst_n) begin
        if (!rst_n) begin
            ref_last <= '0;
            idle     <= '0;
            returns  <= '0;
            stopped  <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            idle     <= idle_next;

            if (!stopped) begin
                returns <= '0;
                if (idle_next == IDLE_LIMIT)
                    stopped <= 1'b1;
            end else if (edge_seen) begin
                returns <= returns + 1'b1;
                if (returns == RETURN_LAST)
                    stopped <= 1'b0;
            end else if (idle_next == IDLE_LIMIT) begin
                returns <= '0;
            end
        end
    end

endmodule
