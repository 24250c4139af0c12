// Duty-cycle trim of the output buffer.
//
// dutydet compares the averages of out and outb once a reference cycle, and its chop input swaps the
// comparator's inputs. We walk the signed trim code (up minus dn) until the reading turns, once in
// each chop phase, and settle on the code nearest midway between the two flips so the comparator
// offset cancels. A flip lies between the code where the reading turned and the code before it,
// whichever way the walk went, so flips next to either end of the trim are found alike. A phase that
// walks to the end of the trim without a flip raises range_err and takes its flip as half a code
// past that end. The settled code then falls short of the balance by half as far as the true flip
// lies beyond that bound, and is the end code itself when both phases run out there.
module duty_trim #(
    parameter int SETTLE = 8
) (
    input  logic       ref_ck,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    input  logic       ovr,
    input  logic [3:0] ovr_up,
    input  logic [3:0] ovr_dn,
    output logic       chop,
    output logic [3:0] up,
    output logic [3:0] dn,
    output logic       done,
    output logic       range_err
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        HOLD
    } state_t;

    localparam logic signed [4:0] TOP = 5'sd15;
    localparam logic signed [4:0] BOTTOM = -5'sd15;

    state_t            state;
    logic signed [4:0] code;
    logic signed [5:0] first_flip;
    logic [3:0]        settle_count;
    logic              fresh;
    logic              rising;

    // reading
    // dec is 1 when the comparator's inp is above inm. inp carries the average of out while chop is
    // low and that of outb while chop is high, so dec = 1 reads the duty as high with chop low and
    // as low with chop high.
    logic high;

    assign high = dec ^ chop;

    // walk
    // The first reading of a phase picks the direction, toward the flip. A reading against the
    // direction is the flip, which lies half a code back from the code the walk stands on. A walk
    // that would step past an end stops there, with its flip half a code beyond it. flip is kept in
    // half codes (twice the code), so it is always odd.
    logic              toward_top;
    logic              step_on;
    logic              at_end;
    logic signed [5:0] flip;

    assign toward_top = fresh ? !high : rising;
    assign step_on    = toward_top != high;
    assign at_end     = code == (toward_top ? TOP : BOTTOM);
    assign flip       = toward_top == step_on ? 6'(2 * code + 1) : 6'(2 * code - 1);

    // code nearest the midpoint of the two flips
    // The sum is four times the midpoint. A midpoint half way between two codes goes to the one
    // nearer code 0 on either side, so a buffer and its mirror image settle on mirrored codes.
    logic signed [6:0] flip_sum;
    logic [6:0]        magnitude;
    logic signed [4:0] middle;

    assign flip_sum  = $signed({first_flip[5], first_flip}) + $signed({flip[5], flip});
    assign magnitude = flip_sum[6] ? 7'(-flip_sum) : flip_sum;
    assign middle    = flip_sum[6] ? -$signed(5'(magnitude >> 2)) : $signed(5'(magnitude >> 2));

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            code         <= '0;
            first_flip   <= '0;
            settle_count <= '0;
            fresh        <= 1'b1;
            rising       <= 1'b1;
            chop         <= 1'b0;
            done         <= 1'b0;
            range_err    <= 1'b0;
        end else if (ovr || !start) begin
            state <= IDLE;
            chop  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= SEARCH;
                    settle_count <= 4'(SETTLE);
                    fresh        <= 1'b1;
                    range_err    <= 1'b0;
                end

                // dec is read SETTLE + 1 edges after a trim or chop change, and it then holds the
                // decision taken SETTLE cycles after the change. A chop change waits as well,
                // because the swap shares charge with the averagers' last capacitors.
                SEARCH:
                    if (settle_count != 4'd0) begin
                        settle_count <= settle_count - 1'b1;
                    end else if (step_on && !at_end) begin
                        code         <= toward_top ? code + 5'sd1 : code - 5'sd1;
                        rising       <= toward_top;
                        fresh        <= 1'b0;
                        settle_count <= 4'(SETTLE);
                    end else begin
                        if (step_on)
                            range_err <= 1'b1;
                        if (!chop) begin
                            first_flip   <= flip;
                            chop         <= 1'b1;
                            fresh        <= 1'b1;
                            settle_count <= 4'(SETTLE);
                        end else begin
                            state <= HOLD;
                            code  <= middle;
                            chop  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end

                default: ;
            endcase
        end
    end

    // trim banks, or the override
    assign up = ovr ? ovr_up : (!code[4] ? code[3:0] : 4'd0);
    assign dn = ovr ? ovr_dn : (code[4] ? 4'(-code) : 4'd0);

endmodule
