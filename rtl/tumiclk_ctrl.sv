// tumiclk control logic.
//
// After reset we hold injection off, search the coarse bands at mid-scale fine code, then turn
// injection on and track the fine code from the latch decisions. Once tracking holds the edge (two
// good sums with every sample in one edge window), align calibrates the samp_ck delay and
// duty_trim then centres the output duty. Calibration does not wait for lock, because a trim far
// from balance can keep the code wandering too widely for lock to rise. A loss of lock, a fine code
// at either end or a stopped reference runs the band search again and a reference that fits no band
// parks the loop with err set. The APB registers can park the loop, force injection off, rerun the
// search and take over the codes. With ovr_en high at reset the search and the calibration are
// skipped and tracking starts at once from the override codes and edge polarity, either acquiring or
// already locked, which is how the transistor loop starts from preset codes.
module tumiclk_ctrl (
    // reference domain
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        div_ck,
    input  logic        bb0,
    input  logic        bb1,
    input  logic        bb2,
    input  logic        dec,
    input  logic        ovr_en,
    input  logic        ovr_locked,
    input  logic        ovr_hold,
    input  logic [3:0]  ovr_band,
    input  logic [8:0]  ovr_fine,
    input  logic [3:0]  ovr_frac,
    input  logic [4:0]  ovr_dly,
    input  logic        ovr_fall,

    // APB
    input  logic        pclk,
    input  logic        presetn,
    input  logic [2:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // ring, pulse path and divider
    output logic [14:0] cen,
    output logic [8:0]  fine,
    output logic [3:0]  frac,
    output logic        inj_en,
    output logic        fall,
    output logic [4:0]  dly,
    output logic [1:0]  nsel,

    // output buffer trim
    output logic        chop,
    output logic [3:0]  up,
    output logic [3:0]  dn,

    // status
    output logic        lock,
    output logic        lol,
    output logic        err,
    output logic        lost,
    output logic        cal_done,
    output logic        cal_end,
    output logic        duty_done,
    output logic        duty_err,
    output logic [1:0]  ctrl_state,
    output logic [3:0]  band,
    output logic [10:0] count
);

    localparam int WIDTH = 10;
    localparam logic [8:0] MID_SCALE = 9'd256;

    // PARKED with err low is the idle loop, while CTRL.enable is low or the codes are overridden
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

    // reference watchdog
    // stopped gates lock and sets lol straight from the div_ck domain, because with the reference
    // stopped no ref_ck edge will come to register it. The synchronised copy drives the sequencing.
    logic stopped;
    logic stopped_ref;

    watchdog u_watchdog (
        .ref_ck (ref_ck),
        .div_ck (div_ck),
        .rst_n  (rst_n),
        .stopped(stopped)
    );

    sync2 u_stopped_sync (
        .ck   (ref_ck),
        .rst_n(rst_n),
        .d    (stopped),
        .q    (stopped_ref)
    );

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
    logic              preset_fall;
    logic              track_load;
    logic              track_reload;
    logic              track_hold;
    logic [8:0]        track_code;
    logic [3:0]        track_frac;
    logic [8:0]        track_fine;
    logic signed [1:0] track_decision;
    logic              track_lock;
    logic              track_held;
    logic              track_lost;
    logic              track_at_end;
    logic              track_strayed;
    logic              track_fall;
    logic              frozen;
    logic              align_hold;

    // The codes and the edge polarity are loaded on the first clock after reset, straight from the
    // override inputs. A held code gets no fraction, so the sigma-delta stays idle.
    assign preset      = (state == START) && ovr_en;
    assign preset_lock = preset && ovr_locked;
    assign preset_fall = ovr_en && ovr_fall;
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
        .load_preset    (preset),
        .load_fall      (ovr_fall),
        .bb0            (bb_q[0]),
        .bb1            (bb_q[1]),
        .bb2            (bb_q[2]),
        .sum            (sum),
        .sum_done       (sum_done),
        .fine           (track_fine),
        .frac           (frac),
        .sample_decision(track_decision),
        .lock           (track_lock),
        .held           (track_held),
        .lost           (track_lost),
        .at_end         (track_at_end),
        .strayed        (track_strayed),
        .fall           (track_fall)
    );

    // registers
    logic        lock_ref;
    logic        reg_enable;
    logic [1:0]  reg_nsel;
    logic        reg_start;
    logic        reg_inj_off;
    logic        reg_duty_en;
    logic        reg_code_ovr;
    logic [3:0]  reg_band;
    logic [8:0]  reg_fine;
    logic        reg_fall;
    logic [4:0]  reg_dly;
    logic [3:0]  reg_up;
    logic [3:0]  reg_dn;

    apb_regs u_regs (
        .pclk          (pclk),
        .presetn       (presetn),
        .paddr         (paddr),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .stopped       (stopped),
        .ref_ck        (ref_ck),
        .rst_n         (rst_n),
        .core_lock     (lock_ref),
        .core_lost     (track_lost),
        .core_err      (err),
        .core_cal_done (cal_done),
        .core_cal_end  (cal_end),
        .core_fall     (fall),
        .core_state    (ctrl_state),
        .core_band     (band),
        .core_fine     (fine),
        .core_dly      (dly),
        .core_up       (up),
        .core_dn       (dn),
        .core_count    (sum),
        .core_duty_done(duty_done),
        .core_duty_err (duty_err),
        .enable        (reg_enable),
        .nsel          (reg_nsel),
        .start         (reg_start),
        .inj_off       (reg_inj_off),
        .duty_en       (reg_duty_en),
        .code_ovr      (reg_code_ovr),
        .ovr_band      (reg_band),
        .ovr_fine      (reg_fine),
        .ovr_fall      (reg_fall),
        .ovr_dly       (reg_dly),
        .ovr_up        (reg_up),
        .ovr_dn        (reg_dn)
    );

    assign nsel = reg_nsel;

    // sequencing
    logic [3:0] chosen_band;
    logic       override;
    logic [1:0] nsel_q;
    logic       idle;
    logic       retune;
    logic       inj_on;
    logic       lol_q;

    // A new division ratio moves the target by a band or more, so the search runs again. So does a
    // start from CTRL, or the end of an idle spell. The override start never searches on its own.
    assign idle   = !reg_enable || reg_code_ovr;
    assign retune = reg_start || (state == PARKED && !err) ||
                    (!override && (reg_nsel != nsel_q || stopped_ref ||
                                   (state == TRACK && (track_lost || track_at_end))));

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            chosen_band   <= '0;
            override      <= 1'b0;
            frozen        <= 1'b0;
            nsel_q        <= '0;
            inj_on        <= 1'b0;
            lol_q         <= 1'b0;
            err           <= 1'b0;
            search_start  <= 1'b0;
            track_reload  <= 1'b0;
            track_restart <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            track_reload  <= 1'b0;
            track_restart <= 1'b0;
            nsel_q        <= reg_nsel;

            if (track_lost || stopped_ref)
                lol_q <= 1'b1;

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

            // The code override keeps the injection on unless CTRL.enable is low, so a locked ring
            // stays where it is when the codes are taken over.
            if (state != START) begin
                if (idle) begin
                    inj_on       <= reg_enable;
                    override     <= 1'b0;
                    frozen       <= 1'b0;
                    err          <= 1'b0;
                    track_reload <= 1'b1;
                    state        <= PARKED;
                end else if (retune) begin
                    inj_on       <= 1'b0;
                    override     <= 1'b0;
                    frozen       <= 1'b0;
                    err          <= 1'b0;
                    track_reload <= 1'b1;
                    search_start <= 1'b1;
                    state        <= SEARCH;
                end
            end
        end
    end

    // calibration
    logic       align_skip;
    logic [4:0] align_dly;

    align u_align (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .enable    (state == TRACK && track_held && !override),
        .acquire   (state == TRACK && !track_held && !override),
        .sum_done  (sum_done),
        .strayed   (track_strayed),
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

    // duty trim, once the calibration is done
    duty_trim u_duty (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .start    (cal_done && reg_duty_en),
        .dec      (dec),
        .ovr      (reg_code_ovr),
        .ovr_up   (reg_up),
        .ovr_dn   (reg_dn),
        .chop     (chop),
        .up       (up),
        .dn       (dn),
        .done     (duty_done),
        .range_err(duty_err)
    );

    // outputs
    // Until the first clock after reset the override codes are driven straight from the inputs, so a
    // loop started from preset codes sees them from time zero. The registers are at their reset
    // values then and take no part.
    logic lock_core;

    always_comb begin
        if (state == START) begin
            band      = ovr_en ? ovr_band : 4'd0;
            fine      = track_code;
            inj_en    = ovr_en;
            dly       = ovr_en ? ovr_dly : align_dly;
            lock_core = ovr_en && ovr_locked;
        end else if (reg_code_ovr) begin
            band      = reg_band;
            fine      = reg_fine;
            inj_en    = inj_on && !reg_inj_off;
            dly       = reg_dly;
            lock_core = 1'b0;
        end else begin
            band      = (state == SEARCH) ? search_band : chosen_band;
            fine      = track_fine;
            inj_en    = inj_on && !align_skip && !reg_inj_off;
            dly       = align_dly;
            lock_core = track_lock;
        end
    end

    // edge polarity
    // fall is launched on the falling ref_ck edge, half a cycle after track's decision. pulsegen
    // switches its lag load on fall, and in that half of the cycle the buffered copies of the
    // reference sit at vdd like the keeper of the unused load, so no charge is dumped on a low node
    // just after a pulse. The next pulse sees the new polarity as before.
    // Until the first launch after reset fall is driven straight from the override inputs, as the
    // codes are until the first clock. A launch flop still at its reset value would switch the lag
    // load just after the first pulse of a loop preset at the falling lock point.
    logic fall_launch;
    logic launched;

    always_ff @(negedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            fall_launch <= 1'b0;
            launched    <= 1'b0;
        end else begin
            launched <= 1'b1;
            if (state == START)
                fall_launch <= preset_fall;
            else if (reg_code_ovr)
                fall_launch <= reg_fall;
            else
                fall_launch <= track_fall;
        end
    end

    assign fall = launched ? fall_launch : preset_fall;

    assign lock       = lock_core && !stopped;
    assign lol        = lol_q || stopped;
    assign lock_ref   = lock_core && !stopped_ref;
    assign cen        = 15'((16'd1 << band) - 16'd1);
    assign lost       = track_lost;
    assign ctrl_state = state;
    assign count      = sum;

endmodule
