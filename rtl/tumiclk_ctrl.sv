// tumiclk control logic.
//
// After reset we hold injection off, search the coarse bands at mid-scale fine code, then turn
// injection on and track the fine code from the latch decisions. A loss of lock or a fine code at
// either end runs the band search again, and a reference that fits no band parks the loop with err
// set. With ovr_en high at reset the search is skipped and tracking starts at once from ovr_band and
// ovr_fine, which is how the transistor loop starts from preset codes.
module tumiclk_ctrl (
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        div_ck,
    input  logic        bb0,
    input  logic        bb1,
    input  logic        bb2,
    input  logic [1:0]  nsel,
    input  logic        ovr_en,
    input  logic [3:0]  ovr_band,
    input  logic [8:0]  ovr_fine,
    output logic [14:0] cen,
    output logic [8:0]  fine,
    output logic        inj_en,
    output logic [4:0]  dly,
    output logic        lock,
    output logic        lol,
    output logic        err
);

    localparam int WIDTH = 10;
    localparam logic [8:0] MID_SCALE = 9'd256;

    typedef enum logic [1:0] {
        START,
        SEARCH,
        TRACK,
        PARKED
    } state_t;

    state_t state;

    // latch outputs
    // The latches resolve shortly after samp_ck and hold until the next one, so a single flop on
    // ref_ck is enough.
    logic [2:0] bb_q;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            bb_q <= '0;
        else
            bb_q <= {bb2, bb1, bb0};
    end

    // counter
    logic [WIDTH:0]   sum;
    logic             sum_done;
    logic             search_restart;
    logic             track_restart;

    freq_count #(.WIDTH(WIDTH)) u_count (
        .ref_ck (ref_ck),
        .rst_n  (rst_n),
        .div_ck (div_ck),
        .restart(search_restart | track_restart),
        .sum    (sum),
        .done   (sum_done)
    );

    // band search
    logic       search_start;
    logic [3:0] search_band;
    logic       search_found;
    logic       search_fail;

    band_search #(.WIDTH(WIDTH)) u_search (
        .ref_ck  (ref_ck),
        .rst_n   (rst_n),
        .start   (search_start),
        .sum     (sum),
        .sum_done(sum_done),
        .restart (search_restart),
        .band    (search_band),
        .found   (search_found),
        .fail    (search_fail)
    );

    // tracking
    logic       track_load;
    logic       track_reload;
    logic [8:0] track_code;
    logic [8:0] track_fine;
    logic       track_lock;
    logic       track_lost;
    logic       track_at_end;

    // The fine code is loaded on the first clock after reset, straight from the override inputs.
    assign track_load = (state == START) || track_reload;
    assign track_code = (state == START && ovr_en) ? ovr_fine : MID_SCALE;

    track #(.WIDTH(WIDTH)) u_track (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .enable   (state == TRACK),
        .load     (track_load),
        .load_code(track_code),
        .bb0      (bb_q[0]),
        .bb1      (bb_q[1]),
        .bb2      (bb_q[2]),
        .sum      (sum),
        .sum_done (sum_done),
        .fine     (track_fine),
        .lock     (track_lock),
        .lost     (track_lost),
        .at_end   (track_at_end)
    );

    // sequencing
    logic [3:0] band;
    logic       override;
    logic [1:0] nsel_q;
    logic       retune;
    logic       inj_on;

    // A new division ratio moves the target by a band or more, so the search runs again.
    assign retune = !override && (nsel != nsel_q || (state == TRACK && (track_lost || track_at_end)));

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            band          <= '0;
            override      <= 1'b0;
            nsel_q        <= '0;
            inj_on        <= 1'b0;
            lol           <= 1'b0;
            err           <= 1'b0;
            search_start  <= 1'b0;
            track_reload  <= 1'b0;
            track_restart <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            track_reload  <= 1'b0;
            track_restart <= 1'b0;
            nsel_q        <= nsel;

            if (track_lost)
                lol <= 1'b1;

            case (state)
                START: begin
                    override <= ovr_en;
                    if (ovr_en) begin
                        band          <= ovr_band;
                        inj_on        <= 1'b1;
                        track_restart <= 1'b1;
                        state         <= TRACK;
                    end else begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end
                end

                SEARCH: begin
                    band <= search_band;
                    if (search_found) begin
                        inj_on        <= 1'b1;
                        track_restart <= 1'b1;
                        state         <= TRACK;
                    end else if (search_fail) begin
                        err   <= 1'b1;
                        state <= PARKED;
                    end
                end

                default: ;
            endcase

            if (retune && state != START) begin
                inj_on       <= 1'b0;
                err          <= 1'b0;
                track_reload <= 1'b1;
                search_start <= 1'b1;
                state        <= SEARCH;
            end
        end
    end

    // outputs
    // Until the first clock after reset the override codes are driven straight from the inputs, so a
    // loop started from preset codes sees them from time zero.
    logic [3:0] band_out;

    always_comb begin
        if (state == START) begin
            band_out = ovr_en ? ovr_band : 4'd0;
            inj_en   = ovr_en;
        end else begin
            band_out = (state == SEARCH) ? search_band : band;
            inj_en   = inj_on;
        end
    end

    assign fine = (state == START) ? track_code : track_fine;
    assign cen  = 15'((16'd1 << band_out) - 16'd1);
    assign dly  = 5'd16;
    assign lock = track_lock;

endmodule
