// align: skip and hold timing, trim direction, settling wait, alternation, trim ends, presets and the
// acquisition watch (its sweep stopping at the top of the trim and turning back) on scripted inputs,
// then calibration in the closed loop from sampling offsets of +2 and -2 ps and with the neutral
// point at or beyond either trim end.
// sources: tests/rtl/ring_model.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_align;

    localparam real F_BAND0 = 4.4e9;
    localparam real F_TARGET = 6.4e9;
    localparam real TRIM_STEP = 0.56;
    localparam real BETA = 0.26;

    logic ref_ck = 1'b0;
    logic rst_n = 1'b1;

    always #1250 ref_ck = !ref_ck;

    // align alone, on a scripted decision
    logic              enable = 1'b0;
    logic              acquire = 1'b0;
    logic              sum_done = 1'b0;
    logic              strayed = 1'b0;
    logic              restart = 1'b0;
    logic              preset = 1'b0;
    logic [4:0]        preset_dly = 5'd0;
    logic signed [1:0] decision = 2'sd0;
    logic [4:0]        trim;
    logic              skip;
    logic              hold;
    logic              done;
    logic              at_end;

    align unit (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .enable    (enable),
        .acquire   (acquire),
        .sum_done  (sum_done),
        .strayed   (strayed),
        .restart   (restart),
        .preset    (preset),
        .preset_dly(preset_dly),
        .decision  (decision),
        .dly       (trim),
        .skip      (skip),
        .hold      (hold),
        .done      (done),
        .at_end    (at_end)
    );

    // the whole control logic on the behavioural ring
    logic        div_ck;
    logic        bb0;
    logic        bb1;
    logic        bb2;
    logic [14:0] cen;
    logic [8:0]  fine;
    logic [3:0]  frac;
    logic        inj_en;
    logic [4:0]  dly;
    logic        lock;
    logic        lol;
    logic        err;
    logic        lost;
    logic        cal_done;
    logic        cal_end;
    logic [1:0]  ctrl_state;
    logic [3:0]  band;
    logic [10:0] count;

    tumiclk_ctrl dut (
        .*,
        .fall      (),
        .dec       (1'b0),
        .pclk      (1'b0),
        .presetn   (rst_n),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (),
        .nsel      (),
        .chop      (),
        .up        (),
        .dn        (),
        .duty_done (),
        .duty_err  (),
        .ovr_en    (1'b0),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd0),
        .ovr_fine  (9'd0),
        .ovr_frac  (4'd0),
        .ovr_dly   (5'd0),
        .ovr_fall  (1'b0)
    );

    ring_model #(.F_BAND0(F_BAND0), .BETA(BETA), .TRIM_STEP(TRIM_STEP)) ring (
        .ref_ck(ref_ck),
        .cen   (cen),
        .fine  (fine),
        .inj_en(inj_en),
        .dly   (dly),
        .div_ck(div_ck),
        .bb0   (bb0),
        .bb1   (bb1),
        .bb2   (bb2)
    );

    // scripted part: cycle counts of the unit's outputs, inputs changed on the falling edge
    int cycle = 0;
    int trim_moved = 0;
    logic [4:0] trim_seen = 5'd16;

    always @(posedge ref_ck) begin
        cycle <= cycle + 1;
        #1;
        if (trim != trim_seen)
            trim_moved = cycle;
        trim_seen = trim;
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_ck);
    endtask

    // Waits for the next skip and returns its length, the hold length and the cycle on which the
    // trim moved after it, counted from the first skipped cycle.
    task automatic next_skip(output int skip_cycles, output int hold_cycles, output int trim_cycle,
                             output int settle_cycles);
        int start;
        logic [4:0] earlier_trim;
        settle_cycles = 0;
        while (!skip) begin
            @(negedge ref_ck);
            settle_cycles++;
        end
        start = cycle;
        earlier_trim = trim;
        skip_cycles = 0;
        hold_cycles = 0;
        trim_cycle = -1;
        while (cycle - start < 20) begin
            skip_cycles += skip;
            hold_cycles += hold;
            if (trim != earlier_trim && trim_cycle < 0)
                trim_cycle = cycle - start;
            @(negedge ref_ck);
        end
    endtask

    // Runs readings with a decision per skip, held through each skip, until done or a limit.
    task automatic readings(input int count, input int pattern, output int taken);
        int skip_cycles;
        int hold_cycles;
        int trim_cycle;
        int settle_cycles;
        taken = 0;
        while (!done && taken < count) begin
            case (pattern)
                0:       decision = 2'sd1;
                1:       decision = -2'sd1;
                2:       decision = (taken % 2 == 0) ? 2'sd1 : -2'sd1;
                3:       decision = (taken % 2 == 0) ? -2'sd1 : 2'sd1;
                default: decision = (taken % 6 == 4 || taken % 6 == 1 || taken % 6 == 3) ? 2'sd1 : -2'sd1;
            endcase
            next_skip(skip_cycles, hold_cycles, trim_cycle, settle_cycles);
            taken++;
        end
    endtask

    // closed-loop monitors, sampled after the logic and the ring have settled on each edge
    bit  watch = 1'b0;
    int  skips = 0;
    int  bad_skip_length = 0;
    int  skip_code_moves = 0;
    int  settle_code_moves = 0;
    int  settles = 0;
    int  shortest_settle = 1000;
    int  lock_drops = 0;
    int  skip_length = 0;
    int  since_trim = 0;
    int  held_position = 0;
    int  settle_start = 0;
    bit  last_inj = 1'b1;
    logic [4:0] last_dly = 5'd16;
    real error_sum = 0.0;
    int  error_count = 0;

    // Skipped pulses in a row up to each of the last three edges, and the readings whose sample
    // did not follow exactly 8 of them.
    int  skipped_1 = 0;
    int  skipped_2 = 0;
    int  skipped_3 = 0;
    bit  last_hold = 1'b0;
    int  bad_readings = 0;
    int  reading_count = 0;

    function automatic int position();
        return 16 * int'(dut.u_track.code) + int'(dut.u_track.frac);
    endfunction

    always @(posedge ref_ck) begin
        #2;
        if (watch) begin
            lock_drops += !lock;
            if (dly != last_dly)
                since_trim = 0;
            else
                since_trim++;
            if (!inj_en && last_inj) begin
                skips++;
                skip_length = 0;
                held_position = position();
                shortest_settle = (since_trim < shortest_settle) ? since_trim : shortest_settle;
                if (position() != settle_start)
                    settle_code_moves++;
            end
            if (!inj_en) begin
                skip_length++;
                skip_code_moves += (position() != held_position)
                                   || (fine != dut.u_track.code && fine != dut.u_track.code + 1'b1);
            end
            if (inj_en && !last_inj) begin
                bad_skip_length += (skip_length != 8);
            end
            // The reading is taken on the edge that ends the hold, from the sample two edges earlier,
            // whose drift is the run of skipped pulses up to the edge before it.
            begin
                int skipped_now;
                skipped_now = last_inj ? 0 : skipped_1 + 1;
                if (last_hold && !dut.u_align.hold) begin
                    reading_count++;
                    bad_readings += (skipped_3 != 8);
                end
                skipped_3 = skipped_2;
                skipped_2 = skipped_1;
                skipped_1 = skipped_now;
                last_hold = dut.u_align.hold;
            end

            // a settling wait starts with the trim step
            if (dly != last_dly) begin
                settles++;
                settle_start = position();
            end
            if (cal_done) begin
                error_sum += ring.frequency(cen, fine) / F_TARGET - 1.0;
                error_count++;
            end
            last_inj = inj_en;
            last_dly = dly;
        end
    end

    // one two-window sum before the edge is held, strayed or not
    task automatic unheld_sum(input logic was_strayed);
        cycles(63);
        sum_done = 1'b1;
        strayed = was_strayed;
        @(negedge ref_ck);
        sum_done = 1'b0;
        strayed = 1'b0;
    endtask

    task automatic start_watch();
        skips = 0;
        bad_skip_length = 0;
        skip_code_moves = 0;
        settle_code_moves = 0;
        settles = 0;
        shortest_settle = 1000;
        lock_drops = 0;
        since_trim = 0;
        last_inj = inj_en;
        last_dly = dly;
        settle_start = position();
        error_sum = 0.0;
        error_count = 0;
        bad_readings = 0;
        reading_count = 0;
        watch = 1'b1;
    endtask

    function automatic real abs(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Normal start-up with the latches sampling s0 ps after the neutral point at dly 16, so the
    // neutral point is at dly = 16 - s0 / TRIM_STEP.
    // want_end: 0 the trim must stop inside the range, 1 at an end with cal_end, 2 either
    task automatic calibration(input real s0, input string name, input int want_end);
        int  cycles_to_lock;
        int  cycles_to_done;
        real neutral;
        real mean_error;

        neutral = 16.0 - s0 / TRIM_STEP;
        ring.s0 = s0;
        ring.scale = 1.0;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        cycles_to_lock = 0;
        while (!lock && cycles_to_lock < 8000) begin
            @(negedge ref_ck);
            cycles_to_lock++;
        end
        `CHECK(lock && !cal_done && dly == 5'd16, {name, ": locks with the trim at 16"})
        start_watch();
        cycles_to_done = 0;
        while (!cal_done && cycles_to_done < 12000) begin
            @(negedge ref_ck);
            cycles_to_done++;
        end
        repeat (1024) @(negedge ref_ck);
        watch = 1'b0;
        mean_error = (error_count > 0) ? error_sum / error_count : 1.0;
        $display("%s: neutral point at dly %.2f, lock after %0d cycles, done after %0d more with dly %0d (cal_end %b), %0d skips, %0d trim steps, shortest settle %0d cycles, mean error %.4f%% after",
                 name, neutral, cycles_to_lock, cycles_to_done, dly, cal_end, skips, settles, shortest_settle,
                 100.0 * mean_error);
        `CHECK(cal_done && abs(real'(dly) - neutral) <= 1.0 && (want_end == 2 || int'(cal_end) == want_end),
               {name, ": calibration ends within one trim step of the neutral point"})
        `CHECK(lock_drops == 0 && !lol, {name, ": lock holds through calibration"})
        `CHECK(bad_skip_length == 0 && skip_code_moves == 0 && skips > 0,
               {name, ": every skip is 8 cycles and the code is held through it"})
        `CHECK(bad_readings == 0 && reading_count == skips,
               {name, ": every reading comes from the sample after 8 skipped pulses"})
        `CHECK(settle_code_moves > settles / 2 && settles > 0,
               {name, ": tracking moves the code between skips"})
        `CHECK(shortest_settle >= 64, {name, ": 64 cycles of injection after every trim step before the next skip"})
        `CHECK(abs(mean_error) < 1.5 * ring.beta * TRIM_STEP / 2500.0,
               {name, ": residual frequency error within that of 1.5 trim steps"})
    endtask

    initial begin
        int skip_cycles;
        int hold_cycles;
        int trim_cycle;
        int settle_cycles;
        int taken;
        logic [4:0] earlier_trim;
        logic [4:0] lowest;
        int largest_move;
        int turns_at_top;
        logic [4:0] near_top[2];
        string label;

        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        `CHECK(trim == 5'd16 && !skip && !hold && !done && !at_end, "reset: trim 16, no skip, not done")

        // first skip 64 cycles after enable, the skip 8 cycles, the hold until the reading
        @(negedge ref_ck);
        enable = 1'b1;
        decision = 2'sd1;
        earlier_trim = trim;
        next_skip(skip_cycles, hold_cycles, trim_cycle, settle_cycles);
        $display("first skip after %0d cycles: skip %0d, hold %0d, trim moved on cycle %0d", settle_cycles,
                 skip_cycles, hold_cycles, trim_cycle);
        `CHECK(settle_cycles == 65, "the first skip follows 64 cycles of settling")
        `CHECK(skip_cycles == 8 && hold_cycles == 11 && trim_cycle == 11,
               "skip of 8 cycles, code held until the reading 3 cycles later")
        `CHECK(trim == earlier_trim - 1'b1, "reading +1 (ring slow, samp_ck late) lowers the trim")
        decision = -2'sd1;
        taken = trim_moved;
        while (!skip) @(negedge ref_ck);
        settle_cycles = cycle - taken;
        next_skip(skip_cycles, hold_cycles, trim_cycle, settle_cycles);
        `CHECK(settle_cycles == 0 && cycle - 20 - taken == 64, "the next skip starts 64 cycles after the trim step")
        `CHECK(trim == earlier_trim, "reading -1 (ring fast, samp_ck early) raises the trim")

        // the reading is the latest nonzero decision, so a sample that left the window counts
        decision = 2'sd1;
        while (!skip) @(negedge ref_ck);
        cycles(6);
        decision = 2'sd0;
        cycles(12);
        `CHECK(trim == earlier_trim - 1'b1, "a reading of 0 at the end keeps the last decision of the skip")
        decision = 2'sd0;
        earlier_trim = trim;
        next_skip(skip_cycles, hold_cycles, trim_cycle, settle_cycles);
        next_skip(skip_cycles, hold_cycles, trim_cycle, settle_cycles);
        `CHECK(trim == earlier_trim && !done, "no decision through a skip leaves the trim alone")

        // dropping enable ends a skip at once
        decision = 2'sd1;
        while (!skip) @(negedge ref_ck);
        cycles(3);
        enable = 1'b0;
        cycles(1);
        `CHECK(!skip && !hold, "enable low ends a skip and the hold")
        cycles(200);
        `CHECK(!skip, "no skip while enable is low")

        // 16 readings in a row that alternate finish the calibration
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        enable = 1'b1;
        earlier_trim = trim;
        readings(40, 2, taken);
        cycles(20);
        $display("alternating readings: done after %0d, trim %0d from %0d", taken, trim, earlier_trim);
        `CHECK(done && !at_end && taken == 16 && trim == earlier_trim,
               "16 alternating readings between two codes end the calibration on their mean, rounded up")
        cycles(200);
        `CHECK(!skip && done, "no skip once done")

        // Four readings one way, then alternating: the last 16 balance from the 19th reading on.
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        readings(4, 0, taken);
        readings(40, 3, taken);
        `CHECK(done && taken == 15, "calibration ends once the last 16 readings balance, not before")

        // the three-code dither seen with the neutral point on a code: - + - + + -
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        earlier_trim = trim;
        readings(40, 4, taken);
        $display("three-code dither: done after %0d readings, trim %0d from %0d", taken, trim, earlier_trim);
        `CHECK(done && !at_end && taken == 16 && trim == earlier_trim,
               "a three-code dither ends the calibration after 16 readings on its mean code")

        // steady readings run the trim to 0 and stop there
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        earlier_trim = trim;
        readings(64, 0, taken);
        cycles(20);
        $display("steady +1 readings from %0d: done after %0d, trim %0d, end %b", earlier_trim, taken, trim, at_end);
        `CHECK(done && at_end && trim == 5'd0 && taken == int'(earlier_trim) + 1, "steady +1 readings stop at trim 0 with cal_end")
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        `CHECK(!done && !at_end && trim == 5'd0, "restart clears done and cal_end and keeps the trim")
        readings(64, 1, taken);
        cycles(20);
        `CHECK(done && at_end && trim == 5'd31 && taken == 32, "steady -1 readings stop at trim 31 with cal_end")

        // a preset loads the trim and counts as done
        @(negedge ref_ck);
        preset = 1'b1;
        preset_dly = 5'd9;
        @(negedge ref_ck);
        preset = 1'b0;
        cycles(200);
        `CHECK(trim == 5'd9 && done && !at_end && !skip, "preset loads the trim and counts as calibrated")
        enable = 1'b0;

        // acquisition watch: a strayed sum steps the trim 5 codes late, stopping at the top and then
        // turning back down, and
        // 64 sums without a held edge end the calibration with cal_end
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        acquire = 1'b1;
        unheld_sum(1'b0);
        `CHECK(trim == 5'd9 && !done, "a sum that did not stray leaves the trim")
        unheld_sum(1'b1);
        `CHECK(trim == 5'd14 && !done && !skip, "a strayed sum before held steps the trim 5 codes late")
        repeat (3) unheld_sum(1'b1);
        unheld_sum(1'b1);
        `CHECK(trim == 5'd31, "from 29 the step stops at the top of the trim")
        unheld_sum(1'b1);
        `CHECK(trim == 5'd26, "a strayed sum at the top turns the sweep back 5 codes")

        // from near the top: one step reaches 31, and the sweep then runs down and up again a step
        // at a time, never jumping between the ends
        near_top = '{5'd28, 5'd30};
        foreach (near_top[i]) begin
            @(negedge ref_ck);
            preset = 1'b1;
            preset_dly = near_top[i];
            @(negedge ref_ck);
            preset = 1'b0;
            restart = 1'b1;
            @(negedge ref_ck);
            restart = 1'b0;
            unheld_sum(1'b1);
            $sformat(label, "from trim %0d a strayed sum steps to %0d (31)", near_top[i], trim);
            `CHECK(trim == 5'd31 && !done, label)
            lowest = trim;
            largest_move = 0;
            turns_at_top = 0;
            repeat (62) begin
                earlier_trim = trim;
                unheld_sum(1'b1);
                if (trim < lowest)
                    lowest = trim;
                if ((trim > earlier_trim ? trim - earlier_trim : earlier_trim - trim) > largest_move)
                    largest_move = trim > earlier_trim ? trim - earlier_trim : earlier_trim - trim;
                if (earlier_trim == 5'd31 && trim == 5'd26)
                    turns_at_top++;
            end
            $sformat(label, {"from trim %0d: 62 more strayed sums, largest move %0d codes (5), lowest trim %0d (0), ",
                             "%0d turn(s) at the top (2 or more), not done"},
                     near_top[i], largest_move, lowest, turns_at_top);
            `CHECK(largest_move == 5 && lowest == 5'd0 && turns_at_top >= 2 && !done && !at_end, label)
            unheld_sum(1'b1);
            $sformat(label, "from trim %0d: the 64th strayed sum ends the calibration with cal_end", near_top[i]);
            `CHECK(done && at_end, label)
        end
        preset = 1'b1;
        preset_dly = 5'd9;
        @(negedge ref_ck);
        preset = 1'b0;
        unheld_sum(1'b1);
        `CHECK(trim == 5'd9, "no step once done")
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        repeat (63) unheld_sum(1'b0);
        `CHECK(!done && !at_end, "63 sums without a held edge: still acquiring")
        unheld_sum(1'b0);
        `CHECK(done && at_end && trim == 5'd9, "the 64th sum without a held edge ends the calibration with cal_end")
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        repeat (40) unheld_sum(1'b0);
        acquire = 1'b0;
        enable = 1'b1;
        cycles(100);
        enable = 1'b0;
        acquire = 1'b1;
        repeat (23) unheld_sum(1'b0);
        `CHECK(!done, "the count of sums without a held edge survives a spell with the edge held")
        unheld_sum(1'b0);
        `CHECK(done && at_end, "and ends the calibration after 64 in all")
        acquire = 1'b0;
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        earlier_trim = trim;
        repeat (70) unheld_sum(1'b1);
        `CHECK(!done && trim == earlier_trim, "no count and no step without acquire")

        // closed loop
        calibration(2.0, "s0 +2 ps", 0);
        calibration(-2.0, "s0 -2 ps", 0);
        calibration(16.0 * TRIM_STEP, "neutral point at trim 0", 2);
        calibration(-15.0 * TRIM_STEP, "neutral point at trim 31", 2);
        calibration(16.4 * TRIM_STEP, "neutral point 0.4 below trim 0", 1);
        calibration(-15.4 * TRIM_STEP, "neutral point 0.4 above trim 31", 1);

        // A loss of lock during calibration stops it, and it runs again from the trim it had reached
        // once the loop has relocked.
        ring.s0 = 2.0;
        ring.scale = 1.0;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        while (!lock) @(negedge ref_ck);
        repeat (3) begin
            while (inj_en) @(negedge ref_ck);
            while (!inj_en) @(negedge ref_ck);
        end
        repeat (20) @(negedge ref_ck);
        ring.scale = 1.02;
        while (!lol) @(negedge ref_ck);
        earlier_trim = dly;
        @(negedge ref_ck);
        `CHECK(!cal_done && !lock && !inj_en && ctrl_state == 2'd1, "loss of lock during calibration: search again")
        while (!lock) @(negedge ref_ck);
        `CHECK(dly == earlier_trim && earlier_trim != 5'd16, "the trim is kept through the search")
        taken = 0;
        while (!cal_done && taken < 20000) begin
            @(negedge ref_ck);
            taken++;
        end
        $display("after the loss of lock: trim %0d before, calibration done again after %0d cycles with dly %0d",
                 earlier_trim, taken, dly);
        `CHECK(cal_done && lock && dly >= 5'd11 && dly <= 5'd13, "calibration runs again after the relock and ends next to 12.43")

        // the injection strengths of the fast and slow corners
        ring.beta = 0.42;
        calibration(2.0, "beta 0.42, s0 +2 ps", 0);
        calibration(-2.0, "beta 0.42, s0 -2 ps", 0);
        ring.beta = 0.16;
        calibration(2.0, "beta 0.16, s0 +2 ps", 0);
        calibration(-2.0, "beta 0.16, s0 -2 ps", 0);
        ring.beta = BETA;

        $display("DONE");
        $finish;
    end

endmodule
