// Coarse band search against the reference counter.
//
// With injection off and the fine code at mid-scale, we step the band up from 0 and count divider
// cycles over 128 reference cycles at each band, after a short settling wait. The search stops at the
// first band whose count reaches 128 and keeps it or the band below, whichever count is nearer 128.
// It fails only when band 15 is still more than SLACK counts slow or band 0 more than SLACK counts
// fast, because the fine code can still reach the target from the end bands.
module band_search #(
    parameter int WIDTH  = 10,
    parameter int SETTLE = 8,
    parameter int SLACK  = 6
) (
    input  logic           ref_ck,
    input  logic           rst_n,
    input  logic           start,
    input  logic [WIDTH:0] sum,
    input  logic           sum_done,
    output logic           restart,
    output logic [3:0]     band,
    output logic           found,
    output logic           fail
);

    localparam logic [WIDTH:0] TARGET = 128;
    localparam logic [WIDTH:0] FAST_LIMIT = (WIDTH + 1)'(128 + SLACK);
    localparam logic [WIDTH:0] SLOW_LIMIT = (WIDTH + 1)'(128 - SLACK);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } state_t;

    state_t         state;
    logic [3:0]     wait_count;
    logic [WIDTH:0] below_sum;

    // distance of each count from the target
    logic [WIDTH:0] over;
    logic [WIDTH:0] under;

    assign over  = sum - TARGET;
    assign under = TARGET - below_sum;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            below_sum  <= '0;
            band       <= '0;
            restart    <= 1'b0;
            found      <= 1'b0;
            fail       <= 1'b0;
        end else begin
            restart <= 1'b0;
            found   <= 1'b0;
            fail    <= 1'b0;

            // start also aborts a search under way
            if (start) begin
                band       <= '0;
                wait_count <= '0;
                state      <= SETTLING;
            end else begin
                case (state)
                    // The ring and the divider need a few cycles after a band change, and the count
                    // restarts only once they have settled.
                    SETTLING: begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == 4'(SETTLE - 1)) begin
                            restart <= 1'b1;
                            state   <= COUNTING;
                        end
                    end

                    // A window that ended on the edge of our own restart spans the cycles before
                    // it, a stopped reference among them, so its sum is dropped.
                    COUNTING: begin
                        if (sum_done && !restart) begin
                            if (sum >= TARGET) begin
                                state <= IDLE;
                                if (band == 4'd0) begin
                                    fail  <= sum > FAST_LIMIT;
                                    found <= sum <= FAST_LIMIT;
                                end else begin
                                    found <= 1'b1;
                                    if (over > under)
                                        band <= band - 1'b1;
                                end
                            end else if (band == 4'd15) begin
                                state <= IDLE;
                                fail  <= sum < SLOW_LIMIT;
                                found <= sum >= SLOW_LIMIT;
                            end else begin
                                below_sum  <= sum;
                                band       <= band + 1'b1;
                                wait_count <= '0;
                                state      <= SETTLING;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
