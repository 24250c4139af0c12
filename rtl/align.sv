// Sampling-instant calibration.
//
// Tracking holds the sampled x0 edge, so the ring settles at a frequency error that follows the
// offset between samp_ck and the injection's neutral point. We skip 8 injections, read the sign of
// that error from the latch decision at the end of the skip, where the latch offset cannot bias it,
// and step the samp_ck delay against it, with 64 cycles of tracking before the next skip. Once the
// last 16 readings split evenly both ways, the trim is set to its mean over them and calibration
// ends. A step past either end stops it there instead, and 64 skips without a balance stop it at
// the best estimate so far, both with at_end set. Before tracking holds the edge, each sum whose
// samples strayed out of the window steps the trim a few codes, late up to the top code and then
// back down, and a bounded number of sums without a held edge also ends calibration with at_end set.
module align #(
    parameter int SKIPS       = 8,
    parameter int SETTLE      = 64,
    parameter int RUN         = 16,
    parameter int STRAY_STEP  = 5,
    parameter int UNHELD_SUMS = 64
) (
    input  logic              ref_ck,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              acquire,
    input  logic              sum_done,
    input  logic              strayed,
    input  logic              restart,
    input  logic              preset,
    input  logic [4:0]        preset_dly,
    input  logic signed [1:0] decision,
    output logic [4:0]        dly,
    output logic              skip,
    output logic              hold,
    output logic              done,
    output logic              at_end
);

    // The sample taken at the first injection after the skip reaches decision two cycles later,
    // through the latch register and the decision logic.
    localparam logic [5:0] LATENCY = 6'd2;

    // A latch that gives no reading would keep us skipping for good, and readings that never
    // balance end only at a trim end. A walk across the whole trim takes 31 skips and a balanced
    // window 16 more, so after 64 skips (about 12 us) we stop at the best estimate we have.
    localparam int MAX_SKIPS = 64;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        SKIPPING,
        READING
    } state_t;

    state_t            state;
    logic [5:0]        count;
    logic signed [1:0] reading;
    logic [RUN-2:0]    history;
    logic [4:0]        readings;
    logic [6:0]        skips;
    logic              last_skip;

    // The ring drifts by 8 cycles of its own error during the skip. A drift that carries the sample
    // out of the edge window still shows as a rotation of (bb1, bb2), so the latest nonzero decision
    // is the reading.
    logic signed [1:0] reading_now;
    logic              earlier;
    logic [RUN-1:0]    history_next;
    logic              settled;

    // A reading of +1 means a slow ring, so samp_ck sits late and the trim steps down.
    assign reading_now  = (decision != 2'sd0) ? decision : reading;
    assign earlier      = (reading_now == 2'sd1);
    assign history_next = {history, earlier};

    // With the neutral point close to one code the readings there go either way, and the trim
    // dithers over three codes rather than two, so we ask for a balance rather than a strict
    // alternation.
    assign settled = (readings >= 5'(RUN - 1)) && ($countones(history_next) == RUN / 2);

    // mean trim over the window
    // Every reading stepped the trim by one, so the trim at the reading i places back is dly plus
    // the steps taken since, and the window's sum, RUN x dly + 2 x weight - RUN (RUN - 1) / 2,
    // follows from the history alone. The mean is rounded half up.
    localparam int BASE = RUN * (RUN - 1) / 2 - RUN / 2;

    logic [7:0] weight;
    logic [4:0] centre;

    always_comb begin
        weight = '0;
        for (int i = 1; i < RUN; i++)
            if (history_next[i])
                weight = weight + 8'(RUN - i);
    end

    assign centre = 5'((RUN * int'(dly) + 2 * int'(weight) - BASE) / RUN);

    // skip limit
    // The mean needs the RUN - 1 readings before this one. With fewer, the trim stays where it is.
    logic [4:0] estimate;

    assign last_skip = skips == 7'(MAX_SKIPS - 1);
    assign estimate  = (readings >= 5'(RUN - 1)) ? centre : dly;

    // acquisition watch
    // An edge held early of the balance sits where the pair pulls weakly, and the code's wander can
    // carry it out of the window for good. We step the trim late, toward the strong side, on every
    // strayed sum. The step stops at 31 rather than wrap, since a wrap would move the sample from
    // the strong side to the weakest in one sum. Every start reaches 31 within seven steps, and with
    // the balance past the top at fast the edge is held only at 29 to 31.
    // A sum that still strays at 31 turns the sweep back down, a step at a time to 0 and then up
    // again. With samp_ck far late of the balance the ring can rest near the other lock point with
    // every sample out of its window and the code standing still, and only an earlier samp_ck finds
    // the edge again. The count of sums without a held edge is cleared only by a restart, so the
    // bound holds however often the edge is held and dropped.
    localparam logic [4:0] TOP = 5'd31;
    localparam logic [4:0] STEP = 5'(STRAY_STEP);

    logic [6:0] unheld;
    logic [4:0] stray_dly;
    logic       sweep_down;
    logic       turn;
    logic       unheld_end;

    assign turn = sweep_down ? (dly == 5'd0) : (dly == TOP);

    always_comb begin
        if (sweep_down != turn)
            stray_dly = (dly < STEP) ? 5'd0 : dly - STEP;
        else
            stray_dly = (dly > TOP - STEP) ? TOP : dly + STEP;
    end

    assign unheld_end = unheld == 7'(UNHELD_SUMS - 1);

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            reading      <= '0;
            history      <= '0;
            readings     <= '0;
            skips        <= '0;
            unheld       <= '0;
            sweep_down   <= 1'b0;
            dly          <= 5'd16;
            skip         <= 1'b0;
            hold         <= 1'b0;
            done         <= 1'b0;
            at_end       <= 1'b0;
        end else if (preset) begin
            state      <= IDLE;
            skips      <= '0;
            unheld     <= '0;
            sweep_down <= 1'b0;
            dly        <= preset_dly;
            skip       <= 1'b0;
            hold       <= 1'b0;
            done       <= 1'b1;
            at_end     <= 1'b0;
        end else if (restart || !enable) begin
            state <= IDLE;
            skip  <= 1'b0;
            hold  <= 1'b0;
            if (restart) begin
                readings   <= '0;
                skips      <= '0;
                unheld     <= '0;
                sweep_down <= 1'b0;
                done       <= 1'b0;
                at_end     <= 1'b0;
            end else if (acquire && !done && sum_done) begin
                unheld <= unheld + 1'b1;
                if (strayed) begin
                    dly      <= stray_dly;
                    readings <= '0;
                    if (turn)
                        sweep_down <= !sweep_down;
                end
                if (unheld_end) begin
                    done   <= 1'b1;
                    at_end <= 1'b1;
                end
            end
        end else begin
            count <= count + 1'b1;

            case (state)
                IDLE: begin
                    count <= '0;
                    if (!done)
                        state <= SETTLING;
                end

                SETTLING: begin
                    if (count == 6'(SETTLE - 1)) begin
                        count   <= '0;
                        reading <= '0;
                        skip    <= 1'b1;
                        hold    <= 1'b1;
                        state   <= SKIPPING;
                    end
                end

                // The code stays held until the last skipped sample has been read, so that no
                // decision taken while the ring drifts reaches the integrator.
                SKIPPING: begin
                    if (decision != 2'sd0)
                        reading <= decision;
                    if (count == 6'(SKIPS - 1)) begin
                        count <= '0;
                        skip  <= 1'b0;
                        state <= READING;
                    end
                end

                READING: begin
                    if (decision != 2'sd0)
                        reading <= decision;
                    if (count == LATENCY) begin
                        count <= '0;
                        hold  <= 1'b0;
                        skips <= skips + 1'b1;
                        state <= SETTLING;
                        if (reading_now != 2'sd0) begin
                            history <= history_next[RUN-2:0];
                            if (readings != 5'(RUN))
                                readings <= readings + 1'b1;
                        end
                        if (reading_now != 2'sd0 && settled) begin
                            dly   <= centre;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (reading_now != 2'sd0 && (earlier ? dly == 5'd0 : dly == 5'd31)) begin
                            done   <= 1'b1;
                            at_end <= 1'b1;
                            state  <= IDLE;
                        end else if (last_skip) begin
                            dly    <= estimate;
                            done   <= 1'b1;
                            at_end <= 1'b1;
                            state  <= IDLE;
                        end else if (reading_now != 2'sd0) begin
                            dly <= earlier ? dly - 1'b1 : dly + 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
