// Fine-code tracking loop, sigma-delta and lock detector.
//
// Each reference cycle gives one decision from the latches. While the ring slips, (bb1, bb2) steps
// through 10, 00, 01, 11 as it gains phase and a step from the previous sample gives the sign,
// otherwise x1 != x2 marks a window around an x0 edge in which bb0 reads early or late. A sign
// integrator moves the code by the sign of four decisions, a whole code while acquiring and a
// sixteenth of a code once the edge is held, when a first-order sigma-delta turns the fraction into
// the fine LSB every cycle. A two-window count two or more away from 128 overrides the latches.
// The edge is held after two good counts with every sample in one edge window, which starts the
// calibration, and lock further needs a steady code. Until then, a good sum whose samples left the
// window is flagged as strayed, for align to step the trim. fall gives pulsegen the polarity of the
// x0 edge of the last sample in a window, so that the pulse which pulls an early edge back acts first.
// A preset from the override pins loads fall with the codes.
module track #(
    parameter int WIDTH = 10
) (
    input  logic              ref_ck,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              hold,
    input  logic              load,
    input  logic [8:0]        load_code,
    input  logic [3:0]        load_frac,
    input  logic              load_lock,
    input  logic              load_preset,
    input  logic              load_fall,
    input  logic              bb0,
    input  logic              bb1,
    input  logic              bb2,
    input  logic [WIDTH:0]    sum,
    input  logic              sum_done,
    output logic [8:0]        fine,
    output logic [3:0]        frac,
    output logic signed [1:0] sample_decision,
    output logic              lock,
    output logic              held,
    output logic              lost,
    output logic              at_end,
    output logic              strayed,
    output logic              fall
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

    assign sample_decision = latch_decision;

    // edge polarity
    // A sample between windows leaves it as it was, so it changes only when the ring slips to the
    // other lock point. Any other load keeps it, since the ring stays where it is. A preset must set
    // it, because a loop started near the falling lock point would otherwise pull with the rising
    // edge's lag until its first sample landed in a window.
    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            fall <= 1'b0;
        else if (load && load_preset)
            fall <= load_fall;
        else if (enable && !load && bb1 != bb2)
            fall <= !bb1;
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
    // The code is {code, frac}, 13 bits. With the edge held it steps by one fractional LSB and stops
    // at 511.0, so the sigma-delta never has to carry past the top code.
    logic [8:0]        code;
    logic signed [3:0] total;
    logic signed [3:0] total_next;
    logic [1:0]        phase;
    logic [12:0]       position;
    logic [12:0]       position_next;

    assign total_next = total + 4'(decision);
    assign position   = {code, frac};

    always_comb begin
        position_next = position;
        if (held) begin
            if (total_next > 0 && code != 9'd511)
                position_next = position + 1'b1;
            else if (total_next < 0 && position != '0)
                position_next = position - 1'b1;
        end else begin
            if (total_next > 0 && code != 9'd511)
                position_next = {code + 1'b1, 4'd0};
            else if (total_next < 0 && code != 9'd0)
                position_next = {code - 1'b1, 4'd0};
        end
    end

    assign at_end = (code == 9'd0) || (code == 9'd511);

    // loss of lock, and of the held edge
    logic unlock;
    logic held_drop;
    logic release_edge;

    assign held_drop    = (sum_done && !sum_near) || at_end;
    assign unlock       = lock && held_drop;
    assign release_edge = held && held_drop;

    // sigma-delta
    logic        update;
    logic [12:0] position_new;

    assign update = (phase == 2'd3) && !hold;

    always_comb begin
        position_new = update ? position_next : position;
        if (release_edge)
            position_new[3:0] = 4'd0;
    end

    sigma_delta u_dither (
        .ref_ck (ref_ck),
        .rst_n  (rst_n),
        .advance(enable),
        .clear  (load || (enable && release_edge)),
        .code   (load ? load_code : position_new[12:4]),
        .frac   (load ? 4'd0 : position_new[3:0]),
        .fine   (fine)
    );

    // lock detector state
    // The code must stay within a span of four codes (two either side of its middle) for 16
    // updates. A bang-bang limit cycle spans three to five codes, so we track the span rather than
    // the distance from a fixed code, which would restart whenever the first code was an extreme.
    logic [1:0] good_sums;
    logic [4:0] steady;
    logic [8:0] code_next;
    logic [8:0] span_low;
    logic [8:0] span_high;
    logic [8:0] next_low;
    logic [8:0] next_high;
    logic       span_ok;
    logic       slip_seen;
    logic       slip_now;

    // a sample between edges or in the other edge's window means the ring is slipping
    assign slip_now = slip_seen || (bb1 == bb2) || (rotation != 2'd0);

    assign code_next = position_next[12:4];
    assign next_low  = (code_next < span_low) ? code_next : span_low;
    assign next_high = (code_next > span_high) ? code_next : span_high;
    assign span_ok   = (next_high - next_low) <= 9'd4;

    // held, two good sums with every sample in one edge window
    // We switch to fractional steps here rather than at lock. With a trim far from balance the
    // whole-code limit cycle spans six codes, and a calibration reading would then follow the
    // cycle's phase at the skip instead of the trim's offset. held ends where lock does, on a far
    // sum or a code at either end, because the skips of a calibration take samples out of the
    // window on purpose.
    logic [1:0] clean_sums;
    logic       slip_in_sum;
    logic       out_of_window;
    logic       lock_rise;

    assign out_of_window = (bb1 == bb2) || (last_valid && rotation != 2'd0);
    assign lock_rise     = !lock && good_sums == 2'd2 && steady == 5'd16 && !at_end;

    // strayed edge
    // With samp_ck early of the balance the edge sits on the side where the pair pulls weakly, and
    // the whole-code wander can carry it out of the window at every sum, so held never rises. A sum
    // counts as strayed when it and the two before it are good, a sample left the window since the
    // last one and the code moved less than half a sum's updates. The last two keep a pull-in, which
    // moves the code one step an update with every sample slipping, from counting. The last slip of
    // a pull-in still falls in the first good sums, so strayed is raised only on the second strayed
    // sum in a row, and the next one needs two more.
    logic [8:0] sum_code;
    logic [8:0] code_move;
    logic       strayed_sum;
    logic       stray_seen;

    assign code_move   = (code > sum_code) ? code - sum_code : sum_code - code;
    assign strayed_sum = sum_near && good_sums == 2'd2 && (slip_in_sum || out_of_window) && code_move < 9'd8;
    assign strayed     = enable && !load && sum_done && !held && strayed_sum && stray_seen;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            code          <= 9'd256;
            frac          <= '0;
            total         <= '0;
            phase         <= '0;
            last_sum      <= '0;
            sum_code      <= 9'd256;
            stray_seen    <= 1'b0;
            sum_valid     <= 1'b0;
            good_sums     <= '0;
            steady        <= '0;
            span_low      <= 9'd256;
            span_high     <= 9'd256;
            last_quadrant <= 2'd0;
            last_valid    <= 1'b0;
            slip_seen     <= 1'b1;
            clean_sums    <= '0;
            slip_in_sum   <= 1'b0;
            lock          <= 1'b0;
            held          <= 1'b0;
            lost          <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (load) begin
                code        <= load_code;
                frac        <= load_lock ? load_frac : 4'd0;
                total       <= '0;
                phase       <= '0;
                sum_valid   <= 1'b0;
                sum_code    <= load_code;
                stray_seen  <= 1'b0;
                good_sums   <= '0;
                steady      <= '0;
                span_low    <= load_code;
                span_high   <= load_code;
                last_valid  <= 1'b0;
                slip_seen   <= 1'b1;
                clean_sums  <= '0;
                slip_in_sum <= 1'b0;
                lock        <= load_lock;
                held        <= load_lock;
            end else if (enable) begin
                last_quadrant <= quadrant;
                last_valid    <= 1'b1;
                slip_seen     <= slip_now;

                {code, frac} <= position_new;

                // A hold pauses the integrator and drops its partial sum, while the sigma-delta
                // keeps dithering the held fraction.
                if (hold) begin
                    phase <= '0;
                    total <= '0;
                end else if (update) begin
                    phase     <= '0;
                    total     <= '0;
                    slip_seen <= 1'b0;
                    if (span_ok && !slip_now) begin
                        span_low  <= next_low;
                        span_high <= next_high;
                        if (steady != 5'd16)
                            steady <= steady + 1'b1;
                    end else begin
                        span_low  <= code_next;
                        span_high <= code_next;
                        steady    <= '0;
                    end
                end else begin
                    phase <= phase + 1'b1;
                    total <= total_next;
                end

                if (sum_done) begin
                    last_sum   <= sum;
                    sum_code   <= code;
                    sum_valid  <= 1'b1;
                    stray_seen <= !held && strayed_sum && !stray_seen;
                    if (!sum_near)
                        good_sums <= '0;
                    else if (good_sums != 2'd2)
                        good_sums <= good_sums + 1'b1;
                end

                // A sum counts as clean when no sample since the previous one left the window.
                if (sum_done) begin
                    slip_in_sum <= 1'b0;
                    if (!sum_near || slip_in_sum || out_of_window)
                        clean_sums <= '0;
                    else if (clean_sums != 2'd2)
                        clean_sums <= clean_sums + 1'b1;
                end else if (out_of_window) begin
                    slip_in_sum <= 1'b1;
                end

                if (held_drop)
                    held <= 1'b0;
                else if ((clean_sums == 2'd2 && !at_end) || lock_rise)
                    held <= 1'b1;

                if (unlock) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end else if (lock_rise) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule

// First-order sigma-delta on the fine LSB.
//
// The accumulator adds the fraction every cycle and its carry raises the output by one code, so
// over any 16 cycles of a steady code the output averages code + frac / 16 exactly. The output is
// registered so that all nine bits switch together, and it stays at 511 rather than carry past it.
// It shares the file of track, its only user.
/* verilator lint_off DECLFILENAME */
module sigma_delta (
    input  logic       ref_ck,
    input  logic       rst_n,
    input  logic       advance,
    input  logic       clear,
    input  logic [8:0] code,
    input  logic [3:0] frac,
    output logic [8:0] fine
);
/* verilator lint_on DECLFILENAME */

    logic [3:0] accumulator;
    logic [4:0] total;

    assign total = {1'b0, accumulator} + {1'b0, frac};

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            fine        <= 9'd256;
        end else if (clear) begin
            accumulator <= '0;
            fine        <= code;
        end else if (advance) begin
            accumulator <= total[3:0];
            fine        <= (total[4] && code != 9'd511) ? code + 1'b1 : code;
        end
    end

endmodule
