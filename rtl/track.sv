// Fine-code tracking loop and lock detector.
//
// Each reference cycle gives one decision from the latches. While the ring slips, (bb1, bb2) steps
// through 10, 00, 01, 11 as it gains phase and a step from the previous sample gives the sign,
// otherwise x1 != x2 marks a window around an x0 edge in which bb0 reads early or late. A sign
// integrator steps the fine code by the sign of four decisions, and a two-window count two or more
// away from 128 overrides them. Lock needs good counts, a steady code and every sample in one edge
// window.
module track #(
    parameter int WIDTH = 10
) (
    input  logic           ref_ck,
    input  logic           rst_n,
    input  logic           enable,
    input  logic           load,
    input  logic [8:0]     load_code,
    input  logic           bb0,
    input  logic           bb1,
    input  logic           bb2,
    input  logic [WIDTH:0] sum,
    input  logic           sum_done,
    output logic [8:0]     fine,
    output logic           lock,
    output logic           lost,
    output logic           at_end
);

    localparam logic [WIDTH:0] TARGET = 128;

    // edge window decision, +1 raises the ring frequency
    logic signed [1:0] window_decision;

    always_comb begin
        case ({bb1, bb2})
            2'b10:   window_decision = bb0 ? -2'sd1 : 2'sd1;
            2'b01:   window_decision = bb0 ? 2'sd1 : -2'sd1;
            default: window_decision = 2'sd0;
        endcase
    end

    // rotation of (bb1, bb2)
    // The states 10, 00, 01, 11 are numbered 0 to 3 in the order a fast ring passes them. A jump
    // of two states could be either direction, so it gives no decision.
    logic [1:0]        quadrant;
    logic [1:0]        last_quadrant;
    logic              last_valid;
    logic [1:0]        rotation;
    logic signed [1:0] latch_decision;

    assign quadrant = {bb2, ~(bb1 ^ bb2)};
    assign rotation = quadrant - last_quadrant;

    always_comb begin
        if (!last_valid)
            latch_decision = window_decision;
        else
            case (rotation)
                2'd0:    latch_decision = window_decision;
                2'd1:    latch_decision = -2'sd1;
                2'd3:    latch_decision = 2'sd1;
                default: latch_decision = 2'sd0;
            endcase
    end

    // counter override
    logic [WIDTH:0] last_sum;
    logic           sum_valid;
    logic           sum_near;
    logic           last_far;

    assign sum_near = (sum >= TARGET - 1) && (sum <= TARGET + 1);
    assign last_far = sum_valid && ((last_sum < TARGET - 1) || (last_sum > TARGET + 1));

    logic signed [1:0] decision;

    always_comb begin
        if (last_far)
            decision = (last_sum < TARGET) ? 2'sd1 : -2'sd1;
        else
            decision = latch_decision;
    end

    // sign integrator
    logic signed [3:0] total;
    logic signed [3:0] total_next;
    logic [1:0]        phase;
    logic [8:0]        fine_next;

    assign total_next = total + 4'(decision);

    always_comb begin
        fine_next = fine;
        if (total_next > 0 && fine != 9'd511)
            fine_next = fine + 1'b1;
        else if (total_next < 0 && fine != 9'd0)
            fine_next = fine - 1'b1;
    end

    assign at_end = (fine == 9'd0) || (fine == 9'd511);

    // lock detector state
    // The code must stay within a span of four codes (two either side of its middle) for 16
    // updates. A bang-bang limit cycle spans three to five codes, so we track the span rather than
    // the distance from a fixed code, which would restart whenever the first code was an extreme.
    logic [1:0] good_sums;
    logic [4:0] steady;
    logic [8:0] span_low;
    logic [8:0] span_high;
    logic [8:0] next_low;
    logic [8:0] next_high;
    logic       span_ok;
    logic       slip_seen;
    logic       slip_now;

    // a sample between edges or in the other edge's window means the ring is slipping
    assign slip_now = slip_seen || (bb1 == bb2) || (rotation != 2'd0);

    assign next_low  = (fine_next < span_low) ? fine_next : span_low;
    assign next_high = (fine_next > span_high) ? fine_next : span_high;
    assign span_ok   = (next_high - next_low) <= 9'd4;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            fine          <= 9'd256;
            total         <= '0;
            phase         <= '0;
            last_sum      <= '0;
            sum_valid     <= 1'b0;
            good_sums     <= '0;
            steady        <= '0;
            span_low      <= 9'd256;
            span_high     <= 9'd256;
            last_quadrant <= 2'd0;
            last_valid    <= 1'b0;
            slip_seen     <= 1'b1;
            lock          <= 1'b0;
            lost          <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (load) begin
                fine        <= load_code;
                total       <= '0;
                phase       <= '0;
                sum_valid   <= 1'b0;
                good_sums   <= '0;
                steady      <= '0;
                span_low    <= load_code;
                span_high   <= load_code;
                last_valid  <= 1'b0;
                slip_seen   <= 1'b1;
                lock        <= 1'b0;
            end else if (enable) begin
                phase         <= phase + 1'b1;
                last_quadrant <= quadrant;
                last_valid    <= 1'b1;
                slip_seen     <= slip_now;
                if (phase == 2'd3) begin
                    fine        <= fine_next;
                    total       <= '0;
                    slip_seen   <= 1'b0;
                    if (span_ok && !slip_now) begin
                        span_low    <= next_low;
                        span_high   <= next_high;
                        if (steady != 5'd16)
                            steady <= steady + 1'b1;
                    end else begin
                        span_low    <= fine_next;
                        span_high   <= fine_next;
                        steady      <= '0;
                    end
                end else begin
                    total       <= total_next;
                end

                if (sum_done) begin
                    last_sum  <= sum;
                    sum_valid <= 1'b1;
                    if (!sum_near)
                        good_sums <= '0;
                    else if (good_sums != 2'd2)
                        good_sums <= good_sums + 1'b1;
                end

                // loss of lock
                if (lock && ((sum_done && !sum_near) || at_end)) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end else if (!lock && good_sums == 2'd2 && steady == 5'd16 && !at_end) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
