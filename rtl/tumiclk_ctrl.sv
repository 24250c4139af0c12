// tumiclk control logic.
//
// After reset we hold injection off, search the coarse bands at mid-scale fine code, then turn
// injection on and track the fine code from the latch decisions. Once locked, align calibrates the
// samp_ck delay. A loss of lock or a fine code at either end runs the band search again, and a
// reference that fits no band parks the loop with err set. With ovr_en high at reset the search and
// the calibration are skipped and tracking starts at once from the override codes, either acquiring
// or already locked, which is how the transistor loop starts from preset codes.
module tumiclk_ctrl (
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        div_ck,
    input  logic        bb0,
    input  logic        bb1,
    input  logic        bb2,
    input  logic [1:0]  nsel,
    input  logic        ovr_en,
    input  logic        ovr_locked,
    input  logic        ovr_hold,
    input  logic [3:0]  ovr_band,
    input  logic [8:0]  ovr_fine,
    input  logic [3:0]  ovr_frac,
    input  logic [4:0]  ovr_dly,
    output logic [14:0] cen,
    output logic [8:0]  fine,
    output logic [3:0]  frac,
    output logic        inj_en,
    output logic [4:0]  dly,
    output logic        lock,
    output logic        lol,
    output logic        err,
    output logic        lost,
    output logic        cal_done,
    output logic        cal_end,
    output logic [1:0]  ctrl_state,
    output logic [3:0]  band,
    output logic [10:0] count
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
    logic              preset;
    logic              preset_lock;
    logic              track_load;
    logic              track_reload;
    logic              track_hold;
    logic [8:0]        track_code;
    logic [3:0]        track_frac;
    logic [8:0]        track_fine;
    logic signed [1:0] track_decision;
    logic              track_lock;
    logic              track_lost;
    logic              track_at_end;
    logic              frozen;
    logic              align_hold;

    // The codes are loaded on the first clock after reset, straight from the override inputs. A held
    // code gets no fraction, so the sigma-delta stays idle.
    assign preset      = (state == START) && ovr_en;
    assign preset_lock = preset && ovr_locked;
    assign track_load  = (state == START) || track_reload;
    assign track_code  = preset ? ovr_fine : MID_SCALE;
    assign track_frac  = (preset && !ovr_hold) ? ovr_frac : 4'd0;
    assign track_hold  = frozen || align_hold;

    track #(.WIDTH(WIDTH)) u_track (
        .ref_ck         (ref_ck),
        .rst_n          (rst_n),
        .enable         (state == TRACK),
        .hold           (track_hold),
        .load           (track_load),
        .load_code      (track_code),
        .load_frac      (track_frac),
        .load_lock      (preset_lock),
        .bb0            (bb_q[0]),
        .bb1            (bb_q[1]),
        .bb2            (bb_q[2]),
        .sum            (sum),
        .sum_done       (sum_done),
        .fine           (track_fine),
        .frac           (frac),
        .sample_decision(track_decision),
        .lock           (track_lock),
        .lost           (track_lost),
        .at_end         (track_at_end)
    );

    // sequencing
    logic [3:0] chosen_band;
    logic       override;
    logic [1:0] nsel_q;
    logic       retune;
    logic       inj_on;

    // A new division ratio moves the target by a band or more, so the search runs again.
    assign retune = !override && (nsel != nsel_q || (state == TRACK && (track_lost || track_at_end)));

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            chosen_band   <= '0;
            override      <= 1'b0;
            frozen        <= 1'b0;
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
                    frozen   <= ovr_en && ovr_hold;
                    if (ovr_en) begin
                        chosen_band   <= ovr_band;
                        inj_on        <= 1'b1;
                        track_restart <= 1'b1;
                        state         <= TRACK;
                    end else begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end
                end

                SEARCH: begin
                    chosen_band <= search_band;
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

    // calibration
    logic       align_skip;
    logic [4:0] align_dly;

    align u_align (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .enable    (state == TRACK && track_lock && !override),
        .restart   (track_reload),
        .preset    (preset),
        .preset_dly(ovr_dly),
        .decision  (track_decision),
        .dly       (align_dly),
        .skip      (align_skip),
        .hold      (align_hold),
        .done      (cal_done),
        .at_end    (cal_end)
    );

    // outputs
    // Until the first clock after reset the override codes are driven straight from the inputs, so a
    // loop started from preset codes sees them from time zero.
    always_comb begin
        if (state == START) begin
            band     = ovr_en ? ovr_band : 4'd0;
            inj_en   = ovr_en;
            dly      = ovr_en ? ovr_dly : align_dly;
            lock     = ovr_en && ovr_locked;
        end else begin
            band     = (state == SEARCH) ? search_band : chosen_band;
            inj_en   = inj_on && !align_skip;
            dly      = align_dly;
            lock     = track_lock;
        end
    end

    assign fine       = (state == START) ? track_code : track_fine;
    assign cen        = 15'((16'd1 << band) - 16'd1);
    assign lost       = track_lost;
    assign ctrl_state = state;
    assign count      = sum;

endmodule
