// Calibration skip limit: align on scripted readings that never balance or never come, then
// tumiclk_ctrl on the behavioural ring, with a trim far from balance under a weak injection, with
// latches that give no decision after lock and with latches that never see the edge.
// sources: tests/rtl/ring_model.sv tests/rtl/duty_plant.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_ctrl_calibration;

    localparam real F_BAND0 = 4.4e9;
    localparam int  LIMIT = 64;

    logic ref_ck = 1'b0;
    logic rst_n = 1'b1;

    always #1250 ref_ck = !ref_ck;

    // align alone
    logic              restart = 1'b0;
    logic signed [1:0] decision = 2'sd0;
    logic [4:0]        trim;
    logic              skip;
    logic              hold;
    logic              done;
    logic              at_end;

    align unit (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .enable    (1'b1),
        .acquire   (1'b0),
        .sum_done  (1'b0),
        .strayed   (1'b0),
        .restart   (restart),
        .preset    (1'b0),
        .preset_dly(5'd0),
        .decision  (decision),
        .dly       (trim),
        .skip      (skip),
        .hold      (hold),
        .done      (done),
        .at_end    (at_end)
    );

    // trim at each skip, taken before its reading moves it
    int trims[$];

    task automatic unit_restart();
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        trims.delete();
    endtask

    // One skip with the given decision held through it. Returns early once done.
    task automatic unit_skip(input logic signed [1:0] value);
        int waited;
        decision = value;
        waited = 0;
        while (!skip && !done && waited < 200) begin
            @(negedge ref_ck);
            waited++;
        end
        if (skip) begin
            trims.push_back(int'(trim));
            while (hold)
                @(negedge ref_ck);
        end
    endtask

    // mean trim over the last 16 skips, rounded half up
    function automatic int window_mean();
        int total;
        total = 0;
        for (int i = trims.size() - 16; i < trims.size(); i++)
            total += trims[i];
        return (total + 8) / 16;
    endfunction

    // no skip over the next 500 cycles
    task automatic quiet(output bit skipped);
        skipped = 1'b0;
        repeat (500) begin
            @(negedge ref_ck);
            skipped |= skip;
        end
    endtask

    // tumiclk_ctrl on the ring, with the latches stuck at x1 = x2 = 1 while blank is set
    logic        div_ck;
    logic        bb0;
    logic        bb1;
    logic        bb2;
    logic        dec;
    logic [14:0] cen;
    logic [8:0]  fine;
    logic        inj_en;
    logic [4:0]  dly;
    logic        chop;
    logic [3:0]  up;
    logic [3:0]  dn;
    logic        lock;
    logic        lol;
    logic        cal_done;
    logic        cal_end;
    logic        duty_done;
    logic        duty_err;
    bit          blank = 1'b0;

    tumiclk_ctrl dut (
        .*,
        .fall      (),
        .bb0       (blank ? 1'b1 : bb0),
        .bb1       (blank ? 1'b1 : bb1),
        .bb2       (blank ? 1'b1 : bb2),
        .ovr_en    (1'b0),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd0),
        .ovr_fine  (9'd0),
        .ovr_frac  (4'd0),
        .ovr_dly   (5'd0),
        .ovr_fall  (1'b0),
        .pclk      (1'b0),
        .presetn   (rst_n),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (),
        .frac      (),
        .nsel      (),
        .err       (),
        .lost      (),
        .ctrl_state(),
        .band      (),
        .count     ()
    );

    ring_model #(.F_BAND0(F_BAND0), .BETA(0.26)) ring (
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

    duty_plant plant (
        .ref_ck(ref_ck),
        .chop  (chop),
        .up    (up),
        .dn    (dn),
        .dec   (dec)
    );

    // skips and lock drops in the closed loop
    int  loop_skips = 0;
    int  lock_drops = 0;
    bit  last_inj = 1'b0;
    bit  watch = 1'b0;

    always @(posedge ref_ck) begin
        #2;
        if (watch) begin
            loop_skips += (last_inj && !inj_en);
            lock_drops += !lock;
        end
        last_inj = inj_en;
    end

    // reset, then run until the calibration ends, noting when it starts and the first lock
    task automatic far_trim(input real s0);
        int    cycles;
        int    first_held;
        int    first_lock;
        real   balance;
        string name;

        ring.beta = 0.1;
        ring.s0 = s0;
        balance = 16.0 - s0 / 0.56;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        first_held = -1;
        first_lock = -1;
        for (cycles = 0; cycles < 12000 && !cal_done; cycles++) begin
            @(negedge ref_ck);
            if (first_held < 0 && dut.u_align.enable)
                first_held = cycles;
            if (first_lock < 0 && lock)
                first_lock = cycles;
        end
        $sformat(name, "far trim, balance at dly %.2f: calibration enabled at cycle %0d, before lock at %0d",
                 balance, first_held, first_lock);
        `CHECK(first_held >= 0 && (first_lock < 0 || first_held < first_lock), name)
        repeat (200) @(negedge ref_ck);
        $sformat(name, "far trim, balance at dly %.2f: calibrated to dly %0d without cal_end, then locked", balance,
                 dly);
        `CHECK(cal_done && !cal_end && (real'(dly) - balance) ** 2 <= 1.0 && lock && !lol, name)
    endtask

    initial begin
        bit    skipped;
        int    cycles;
        int    want;
        string name;

        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        // Nine readings in sixteen one way walk the trim down two codes every sixteen skips, and
        // the last sixteen never balance.
        unit_restart();
        while (!done && trims.size() < 2 * LIMIT)
            unit_skip((trims.size() % 16 < 14 && trims.size() % 2 == 1) ? -2'sd1 : 2'sd1);
        @(negedge ref_ck);
        want = window_mean();
        $sformat(name, "unbalanced readings: stop after %0d skips (%0d) at trim %0d, the mean %0d of the last 16",
                 trims.size(), LIMIT, trim, want);
        `CHECK(done && at_end && trims.size() == LIMIT && int'(trim) == want, name)
        quiet(skipped);
        `CHECK(!skipped && done && int'(trim) == want, "unbalanced readings: no skip after the limit, trim kept")

        // no reading at all: the trim stays where it was
        unit_restart();
        want = int'(trim);
        while (!done && trims.size() < 2 * LIMIT)
            unit_skip(2'sd0);
        @(negedge ref_ck);
        $sformat(name, "no readings: stop after %0d skips (%0d) with the trim kept at %0d (%0d)", trims.size(),
                 LIMIT, want, trim);
        `CHECK(done && at_end && trims.size() == LIMIT && int'(trim) == want, name)
        quiet(skipped);
        `CHECK(!skipped, "no readings: no skip after the limit")

        // eight readings down, then none: too few for a mean, so the trim stays eight codes down
        unit_restart();
        want = int'(trim) - 8;
        while (!done && trims.size() < 2 * LIMIT)
            unit_skip((trims.size() < 8) ? 2'sd1 : 2'sd0);
        @(negedge ref_ck);
        $sformat(name, "eight readings, then none: stop after %0d skips (%0d) at trim %0d (%0d)", trims.size(),
                 LIMIT, trim, want);
        `CHECK(done && at_end && trims.size() == LIMIT && int'(trim) == want, name)

        // a restart clears the count, and a balanced run ends as before
        unit_restart();
        `CHECK(!done && !at_end, "restart clears done and at_end after the limit")
        while (!done && trims.size() < 2 * LIMIT)
            unit_skip((trims.size() % 2 == 0) ? 2'sd1 : -2'sd1);
        @(negedge ref_ck);
        $sformat(name, "alternating readings after the limit: done after %0d skips without at_end", trims.size());
        `CHECK(done && !at_end && trims.size() == 16, name)

        // closed loop, trim far from balance under a weak injection
        // The whole-code wander keeps lock from rising at dly 16, so the calibration must start
        // before lock, and it must still end within a code of the balance.
        far_trim(-7.0);
        far_trim(8.0);
        ring.beta = 0.26;
        ring.s0 = 0.0;

        // closed loop: the latches give no decision from lock on
        plant.d0 = 50.6;
        plant.offset = 2.0;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        cycles = 0;
        while (!lock && cycles < 8000) begin
            @(negedge ref_ck);
            cycles++;
        end
        blank = 1'b1;
        watch = 1'b1;
        `CHECK(lock && !cal_done, "stuck latches: locked before the first skip")
        cycles = 0;
        while (!cal_done && cycles < 20000) begin
            @(negedge ref_ck);
            cycles++;
        end
        $sformat(name, "stuck latches: calibration stops after %0d skips (%0d), %.1f us, with cal_end and dly %0d (16)",
                 loop_skips, LIMIT, cycles * 2.5e-3, dly);
        `CHECK(cal_done && cal_end && loop_skips == LIMIT && dly == 5'd16, name)
        repeat (600) @(negedge ref_ck);
        watch = 1'b0;
        $sformat(name, "stuck latches: lock held (%0d cycles without), injection on, no skip after the limit", lock_drops);
        `CHECK(lock && !lol && inj_en && lock_drops == 0 && loop_skips == LIMIT, name)
        `CHECK(duty_done && !duty_err && int'(up) - int'(dn) == -2, "stuck latches: the duty trim runs after the calibration")

        // closed loop: the latches never see the edge in its window, so the edge is never held.
        // Every second sum steps the trim 5 codes, late up to 31 and then back down, and 64 sums
        // after the injection comes on the calibration ends with cal_end.
        blank = 1'b1;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        while (!inj_en) @(negedge ref_ck);
        begin
            int steps;
            int largest_move;
            int turns_at_top;
            int move;
            logic [4:0] last_dly;
            steps = 0;
            largest_move = 0;
            turns_at_top = 0;
            last_dly = dly;
            for (cycles = 0; cycles < 20000 && !cal_done; cycles++) begin
                @(negedge ref_ck);
                if (dly != last_dly) begin
                    steps++;
                    move = (dly > last_dly) ? dly - last_dly : last_dly - dly;
                    if (move > largest_move)
                        largest_move = move;
                    if (last_dly == 5'd31 && dly == 5'd26)
                        turns_at_top++;
                    last_dly = dly;
                end
            end
            $sformat(name, {"no held edge: cal_end %0d cycles after the injection came on (%0d), %0d steps (28 to 32), ",
                            "largest %0d codes (5), %0d turn(s) back at 31 (1 or more)"},
                     cycles, 65 * 64 + 2, steps, largest_move, turns_at_top);
            `CHECK(cal_done && cal_end && !lock && !dut.u_track.held && inj_en && cycles <= 65 * 64 + 2
                   && steps >= 28 && steps <= 32 && largest_move == 5 && turns_at_top >= 1, name)
        end
        repeat (300) @(negedge ref_ck);
        `CHECK(cal_done && cal_end && inj_en && dut.state == dut.TRACK, "no held edge: tracking goes on with cal_end set")
        blank = 1'b0;

        $display("DONE");
        $finish;
    end

endmodule
