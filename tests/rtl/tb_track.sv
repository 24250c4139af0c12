// track: decision polarity, rotation of (bb1, bb2), decimation by four, saturation, counter override,
// the held edge, strayed sums before it, lock and the edge polarity handed to pulsegen.
// sources: rtl/track.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_track;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hold_code = 1'b0;
    logic        load = 1'b0;
    logic [8:0]  load_code = 9'd256;
    logic [3:0]  load_frac = 4'd0;
    logic        load_lock = 1'b0;
    logic        bb0 = 1'b0;
    logic        bb1 = 1'b0;
    logic        bb2 = 1'b0;
    logic [10:0] sum = 11'd128;
    logic        sum_done = 1'b0;
    logic [8:0]  fine;
    logic [3:0]  frac;
    logic signed [1:0] sample_decision;
    logic        lock;
    logic        held;
    logic        lost;
    logic        at_end;
    logic        strayed;
    logic        fall;

    track #(.WIDTH(10)) dut (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .enable         (enable),
        .hold           (hold_code),
        .load           (load),
        .load_code      (load_code),
        .load_frac      (load_frac),
        .load_lock      (load_lock),
        .bb0            (bb0),
        .bb1            (bb1),
        .bb2            (bb2),
        .sum            (sum),
        .sum_done       (sum_done),
        .fine           (fine),
        .frac           (frac),
        .sample_decision(sample_decision),
        .lock           (lock),
        .held           (held),
        .lost           (lost),
        .at_end         (at_end),
        .strayed        (strayed),
        .fall           (fall)
    );

    always #1250 ref_ck = !ref_ck;

    // inputs change on the falling edge
    task automatic start_at(input logic [8:0] code);
        @(negedge ref_ck);
        enable = 1'b0;
        load = 1'b1;
        load_code = code;
        @(negedge ref_ck);
        load = 1'b0;
        enable = 1'b1;
    endtask

    // start in the locked state from a 13-bit code
    task automatic locked_at(input logic [8:0] code, input logic [3:0] fraction);
        @(negedge ref_ck);
        enable = 1'b0;
        load = 1'b1;
        load_lock = 1'b1;
        load_code = code;
        load_frac = fraction;
        @(negedge ref_ck);
        load = 1'b0;
        load_lock = 1'b0;
        load_frac = 4'd0;
        enable = 1'b1;
    endtask

    function automatic int position();
        return 16 * int'(dut.code) + int'(frac);
    endfunction

    task automatic latches(input logic x1, input logic x2, input logic x0);
        bb1 = x1;
        bb2 = x2;
        bb0 = x0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_ck);
    endtask

    task automatic report_sum(input int value);
        sum = 11'(value);
        sum_done = 1'b1;
        @(negedge ref_ck);
        sum_done = 1'b0;
    endtask

    // decision pattern of four cycles, returns the code step it gives
    task automatic pattern(input int a, input int b, input int c, input int d, output int step);
        int decisions[4];
        logic [8:0] start_code;
        decisions = '{a, b, c, d};
        start_at(9'd256);
        start_code = fine;
        foreach (decisions[i]) begin
            case (decisions[i])
                1:       latches(1'b1, 1'b0, 1'b0);
                -1:      latches(1'b1, 1'b0, 1'b1);
                default: latches(1'b0, 1'b0, 1'b1);
            endcase
            @(negedge ref_ck);
        end
        latches(1'b0, 1'b0, 1'b0);
        cycles(2);
        step = int'(fine) - int'(start_code);
    endtask

    // code moves over a number of cycles with fixed latch outputs
    task automatic hold(input logic x1, input logic x2, input logic x0, input int count, output int step);
        logic [8:0] start_code;
        start_at(9'd256);
        start_code = fine;
        latches(x1, x2, x0);
        cycles(count);
        latches(1'b0, 1'b0, 1'b0);
        cycles(2);
        step = int'(fine) - int'(start_code);
    endtask

    // A script of up to eight latch samples {x1, x2, x0}, first sample leftmost, applied in turn
    // one a cycle and repeated.
    task automatic apply(input int length, input logic [7:0][2:0] script, input int count);
        logic [2:0] sample;
        for (int i = 0; i < count; i++) begin
            sample = script[length - 1 - i % length];
            latches(sample[2], sample[1], sample[0]);
            @(negedge ref_ck);
        end
    endtask

    task automatic play(input int length, input logic [7:0][2:0] script, input int count,
                        output int step);
        logic [8:0] start_code;
        start_at(9'd256);
        start_code = fine;
        apply(length, script, count);
        step = int'(fine) - int'(start_code);
    endtask

    // Samples in the rising edge's window that ramp the code up eight codes and back down, one
    // update a code, so the code spans nine codes. The sample at cycle `out` leaves the window.
    int code_low;
    int code_high;

    task automatic wander(input int count, input int out);
        if (count == 64) begin
            code_low = int'(fine);
            code_high = int'(fine);
        end
        for (int i = 0; i < count; i++) begin
            code_low = (int'(fine) < code_low) ? int'(fine) : code_low;
            code_high = (int'(fine) > code_high) ? int'(fine) : code_high;
            if (i == out)
                latches(1'b0, 1'b0, 1'b0);
            else
                latches(1'b1, 1'b0, (i / 32) % 2 == 1);
            @(negedge ref_ck);
        end
    endtask

    // lost pulses since the last call
    int lost_pulses = 0;

    always @(posedge ref_ck) #1 lost_pulses += lost;

    // strayed sums since the last call
    int strays = 0;

    always @(posedge ref_ck) strays += strayed;

    function automatic int strays_seen();
        int seen = strays;
        strays = 0;
        return seen;
    endfunction

    // one sum whose samples wander as above, one of them out of the window when out >= 0
    task automatic wander_sum(input int out);
        wander(63, out);
        report_sum(128);
    endtask

    function automatic bit lol_seen();
        bit seen = lost_pulses > 0;
        lost_pulses = 0;
        return seen;
    endfunction

    initial begin
        int step;
        int changes;
        int spacing_ok;
        int last_change;
        int min_code;
        int max_code;
        logic [8:0] previous;
        int start;
        string name;
        int total;
        int lost_count;

        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        `CHECK(fine == 9'd256 && !lock && !lost, "reset code 256, no lock")

        // polarity windows, 40 cycles give 10 updates
        hold(1'b1, 1'b0, 1'b1, 40, step);
        `CHECK(step == -10, "rising x0 edge, x0 high (early) lowers the code")
        hold(1'b1, 1'b0, 1'b0, 40, step);
        `CHECK(step == 10, "rising x0 edge, x0 low (late) raises the code")
        hold(1'b0, 1'b1, 1'b0, 40, step);
        `CHECK(step == -10, "falling x0 edge, x0 low (early) lowers the code")
        hold(1'b0, 1'b1, 1'b1, 40, step);
        `CHECK(step == 10, "falling x0 edge, x0 high (late) raises the code")
        hold(1'b0, 1'b0, 1'b1, 40, step);
        `CHECK(step == 0, "x1 = x2 = 0 gives no decision")
        hold(1'b1, 1'b1, 1'b0, 40, step);
        `CHECK(step == 0, "x1 = x2 = 1 gives no decision")

        // Rotation of (bb1, bb2): three samples with no decision, then one step. The window
        // decision of the last sample has the opposite sign each time.
        play(4, {3'b110, 3'b110, 3'b110, 3'b100}, 4, step);
        `CHECK(step == -1, "one state forward (11 to 10) lowers the code")
        play(4, {3'b000, 3'b000, 3'b000, 3'b011}, 4, step);
        `CHECK(step == -1, "one state forward (00 to 01) lowers the code")
        play(4, {3'b000, 3'b000, 3'b000, 3'b101}, 4, step);
        `CHECK(step == 1, "one state back (00 to 10) raises the code")
        play(4, {3'b110, 3'b110, 3'b110, 3'b010}, 4, step);
        `CHECK(step == 1, "one state back (11 to 01) raises the code")

        // no change after a step: -1 then +1 +1 in the first update, +1 x 4 in the second
        play(8, {3'b001, 3'b011, 3'b011, 3'b011, 3'b011, 3'b011, 3'b011, 3'b011}, 8, step);
        `CHECK(step == 2, "no change of (bb1, bb2) leaves the window decision in charge")

        // Two-state jumps give nothing. Only the first sample, which has no previous one, counts.
        play(2, {3'b101, 3'b010}, 40, step);
        `CHECK(step == -1, "jumps between 10 and 01 give no decision (window says lower)")
        play(2, {3'b100, 3'b011}, 40, step);
        `CHECK(step == 1, "jumps between 10 and 01 give no decision (window says raise)")
        play(2, {3'b000, 3'b110}, 40, step);
        `CHECK(step == 0, "jumps between 00 and 11 give no decision")

        // The first sample after a load is not compared with the one before it.
        latches(1'b0, 1'b0, 1'b0);
        cycles(2);
        play(4, {3'b011, 3'b110, 3'b110, 3'b110}, 4, step);
        `CHECK(step == 0, "first sample after a load gives the window decision")

        // Slips of a quarter period every two cycles. The window decisions in 10 and 01 push the
        // wrong way and the rotation outweighs them, one step down or up each update after the first.
        play(8, {3'b001, 3'b001, 3'b011, 3'b011, 3'b111, 3'b111, 3'b100, 3'b100}, 40, step);
        `CHECK(step == -9, "fast slip through 10, 00, 01, 11 lowers the code")
        play(8, {3'b111, 3'b111, 3'b010, 3'b010, 3'b001, 3'b001, 3'b101, 3'b101}, 40, step);
        `CHECK(step == 9, "slow slip through 11, 01, 00, 10 raises the code")

        // one state a cycle, no window decision after the first sample
        play(4, {3'b100, 3'b001, 3'b011, 3'b111}, 40, step);
        `CHECK(step == -10, "fast slip of one state a cycle lowers the code every update")
        play(4, {3'b101, 3'b111, 3'b010, 3'b001}, 40, step);
        `CHECK(step == 10, "slow slip of one state a cycle raises the code every update")

        // the counter override still wins over the rotation
        start_at(9'd256);
        report_sum(126);
        apply(4, {3'b100, 3'b001, 3'b011, 3'b111}, 40);
        `CHECK(fine > 9'd256, "sum 126 raises the code against a fast rotation")
        start_at(9'd256);
        report_sum(130);
        apply(4, {3'b101, 3'b111, 3'b010, 3'b001}, 40);
        `CHECK(fine < 9'd256, "sum 130 lowers the code against a slow rotation")

        // decimation: one step every four cycles
        start_at(9'd256);
        latches(1'b1, 1'b0, 1'b0);
        changes = 0;
        spacing_ok = 1;
        last_change = -1;
        previous = fine;
        for (int i = 0; i < 40; i++) begin
            @(negedge ref_ck);
            if (fine != previous) begin
                if (fine != previous + 1'b1 || (last_change >= 0 && i - last_change != 4))
                    spacing_ok = 0;
                last_change = i;
                changes++;
                previous = fine;
            end
        end
        `CHECK(changes == 10 && spacing_ok == 1, "one step of one code every four cycles")

        // the integrator moves by the sign of four decisions
        pattern(1, 1, -1, -1, step);
        `CHECK(step == 0, "decisions + + - - give no step")
        pattern(1, 1, 1, -1, step);
        `CHECK(step == 1, "decisions + + + - give one step up")
        pattern(-1, 0, 0, 0, step);
        `CHECK(step == -1, "decisions - 0 0 0 give one step down")
        pattern(1, -1, -1, 0, step);
        `CHECK(step == -1, "decisions + - - 0 give one step down")

        // saturation at both ends
        start_at(9'd508);
        latches(1'b1, 1'b0, 1'b0);
        max_code = 0;
        repeat (80) begin
            @(negedge ref_ck);
            max_code = (int'(fine) > max_code) ? int'(fine) : max_code;
        end
        `CHECK(fine == 9'd511 && max_code == 511 && at_end, "code saturates at 511")
        start_at(9'd3);
        latches(1'b1, 1'b0, 1'b1);
        min_code = 511;
        max_code = 0;
        repeat (80) begin
            @(negedge ref_ck);
            min_code = (int'(fine) < min_code) ? int'(fine) : min_code;
            max_code = (int'(fine) > max_code) ? int'(fine) : max_code;
        end
        `CHECK(fine == 9'd0 && min_code == 0 && max_code <= 3 && at_end, "code saturates at 0")

        // A window that reads 63 or 65 in lock gives a sum one off, which must leave the latches
        // in charge. The latches ask for a lower code here.
        start_at(9'd256);
        report_sum(127);
        latches(1'b1, 1'b0, 1'b1);
        cycles(40);
        `CHECK(fine == 9'd246, "sum 127 (window of 63) leaves the latches in charge")
        start_at(9'd256);
        report_sum(129);
        latches(1'b1, 1'b0, 1'b0);
        cycles(40);
        `CHECK(fine == 9'd266, "sum 129 (window of 65) leaves the latches in charge")

        // two counts off: the count overrides the latches
        start_at(9'd256);
        report_sum(126);
        latches(1'b1, 1'b0, 1'b1);
        cycles(40);
        `CHECK(fine == 9'd266, "sum 126 raises the code against the latches")
        start_at(9'd256);
        report_sum(130);
        latches(1'b1, 1'b0, 1'b0);
        cycles(40);
        `CHECK(fine == 9'd246, "sum 130 lowers the code against the latches")
        report_sum(128);
        latches(1'b1, 1'b0, 1'b0);
        cycles(40);
        `CHECK(fine > 9'd246, "a sum back at 128 returns control to the latches")

        // lock: two good sums and 16 updates within two codes
        start_at(9'd300);
        for (int i = 0; i < 40; i++) begin
            // dither up and down by one code
            if ((i / 4) % 2 == 0)
                latches(1'b1, 1'b0, 1'b0);
            else
                latches(1'b1, 1'b0, 1'b1);
            if (i == 8 || i == 12)
                report_sum(128);
            else
                @(negedge ref_ck);
        end
        `CHECK(!lock, "no lock before 16 updates")
        for (int i = 0; i < 40; i++) begin
            if ((i / 4) % 2 == 0)
                latches(1'b1, 1'b0, 1'b0);
            else
                latches(1'b1, 1'b0, 1'b1);
            @(negedge ref_ck);
        end
        `CHECK(lock, "lock after two sums at 128 and 16 updates within two codes")
        report_sum(127);
        report_sum(129);
        cycles(4);
        `CHECK(lock, "lock holds through sums of 127 and 129")
        @(negedge ref_ck);
        sum = 11'd130;
        sum_done = 1'b1;
        @(posedge ref_ck);
        #1;
        `CHECK(lost && !lock, "sum of 130 in lock drops lock with a loss pulse")
        @(negedge ref_ck);
        sum_done = 1'b0;

        // no lock with only one good sum
        start_at(9'd300);
        report_sum(128);
        latches(1'b0, 1'b0, 1'b0);
        cycles(80);
        `CHECK(!lock, "no lock after a single good sum")
        report_sum(131);
        report_sum(128);
        cycles(80);
        `CHECK(!lock, "no lock when a bad sum sits between good ones")

        // a slipping ring: steady code and good sums, but samples leave the edge window
        start_at(9'd300);
        report_sum(128);
        report_sum(128);
        for (int i = 0; i < 160; i++) begin
            case (i % 8)
                0, 1:    latches(1'b1, 1'b0, 1'b1);
                2, 3:    latches(1'b1, 1'b0, 1'b0);
                4:       latches(1'b0, 1'b0, 1'b1);
                default: latches(1'b0, 1'b1, 1'b1);
            endcase
            @(negedge ref_ck);
        end
        `CHECK(!lock, "no lock while samples sweep through the edge windows")
        repeat (2) report_sum(128);
        for (int i = 0; i < 80; i++) begin
            latches(1'b0, 1'b1, (i / 4) % 2 == 0);
            @(negedge ref_ck);
        end
        `CHECK(lock, "lock once the samples stay in one edge window")

        // a code held at the top of the range never locks
        start_at(9'd511);
        latches(1'b1, 1'b0, 1'b0);
        report_sum(128);
        report_sum(128);
        cycles(80);
        `CHECK(!lock && at_end, "no lock with the code at 511")

        // fractional updates after a preset lock: one LSB of 1/16 every four cycles
        locked_at(9'd300, 4'd0);
        `CHECK(lock && fine == 9'd300 && frac == 4'd0, "preset lock loads code 300.0 with lock")
        latches(1'b1, 1'b0, 1'b0);
        start = position();
        cycles(4);
        `CHECK(position() == start + 1 && dut.code == 9'd300 && frac == 4'd1, "a raising update in lock moves the code by 1/16")
        cycles(60);
        `CHECK(position() == start + 16 && dut.code == 9'd301 && frac == 4'd0, "16 raising updates in lock move the code by one")
        latches(1'b1, 1'b0, 1'b1);
        cycles(12);
        `CHECK(position() == start + 13 && lock, "lowering updates in lock move the code down by 1/16 each")

        // The output follows the 13-bit code as the sigma-delta's mean, so over a steady code its
        // 16-cycle sum is 16 x code + frac.
        latches(1'b0, 1'b0, 1'b0);
        cycles(8);
        start = position();
        total = 0;
        repeat (16) begin
            @(negedge ref_ck);
            total += int'(fine);
        end
        `CHECK(start == 16 * 300 + 12 && position() == start && total == start, "in lock the fine output averages the 13-bit code")

        // a hold pauses the integrator and keeps the sigma-delta running
        locked_at(9'd300, 4'd8);
        latches(1'b1, 1'b0, 1'b0);
        hold_code = 1'b1;
        total = 0;
        changes = 0;
        previous = fine;
        repeat (32) begin
            @(negedge ref_ck);
            total += int'(fine);
            changes += (fine != previous);
            previous = fine;
        end
        `CHECK(position() == 16 * 300 + 8 && total == 2 * (16 * 300 + 8) && changes > 16, "hold keeps the code at 300.5 and the output dithering")
        hold_code = 1'b0;
        cycles(4);
        `CHECK(position() == 16 * 300 + 9, "tracking resumes after the hold")

        // Hold mid-update: the partial sum is dropped, so the first update after the hold takes
        // four new decisions.
        locked_at(9'd300, 4'd0);
        latches(1'b1, 1'b0, 1'b1);
        cycles(3);
        hold_code = 1'b1;
        latches(1'b1, 1'b0, 1'b0);
        cycles(5);
        hold_code = 1'b0;
        cycles(3);
        `CHECK(position() == 16 * 300, "no update during a hold or within three cycles after it")
        cycles(1);
        `CHECK(position() == 16 * 300 + 1, "the first update after a hold takes four new decisions")

        // loss of lock drops the fraction and returns to whole codes
        locked_at(9'd300, 4'd11);
        latches(1'b1, 1'b0, 1'b1);
        void'(lol_seen());
        report_sum(131);
        `CHECK(!lock && lol_seen() && frac == 4'd0 && fine == 9'd300, "loss of lock in fractional mode drops the fraction")
        cycles(8);
        `CHECK(dut.code == 9'd298 && frac == 4'd0, "after loss of lock the code moves in whole codes")

        // The top end: the code stops at 511.0, which counts as an end and takes lock away, and the
        // output never wraps.
        locked_at(9'd510, 4'd12);
        latches(1'b1, 1'b0, 1'b0);
        min_code = 511;
        lost_count = 0;
        repeat (40) begin
            @(negedge ref_ck);
            min_code = (int'(fine) < min_code) ? int'(fine) : min_code;
            lost_count += lost;
        end
        `CHECK(fine == 9'd511 && min_code >= 510 && !lock && lost_count == 1 && at_end, "in lock the code stops at 511.0, lock falls once and the output never wraps")
        locked_at(9'd1, 4'd2);
        latches(1'b1, 1'b0, 1'b1);
        max_code = 0;
        repeat (40) begin
            @(negedge ref_ck);
            max_code = (int'(fine) > max_code) ? int'(fine) : max_code;
        end
        `CHECK(fine == 9'd0 && max_code <= 2 && !lock && at_end, "in lock the code stops at 0.0 and lock falls")

        // lock declared by the detector turns on fractional steps
        start_at(9'd300);
        report_sum(128);
        report_sum(128);
        for (int i = 0; i < 80 && !lock; i++) begin
            latches(1'b0, 1'b1, (i / 4) % 2 == 0);
            @(negedge ref_ck);
        end
        `CHECK(lock && held, "lock from the detector, with the edge held")
        latches(1'b0, 1'b1, 1'b1);
        start = position();
        cycles(8);
        `CHECK(position() == start + 2, "after lock from the detector the code moves by 1/16 an update")

        // held edge: two clean sums while the code wanders over nine codes
        start_at(9'd300);
        void'(lol_seen());
        wander(64, -1);
        report_sum(128);
        wander(63, -1);
        `CHECK(!held && !lock, "no held edge after one clean sum")
        report_sum(128);
        cycles(1);
        $sformat(name, "edge held after two clean sums, no lock with the code over %0d codes", code_high - code_low + 1);
        `CHECK(held && !lock && code_high - code_low >= 8, name)
        latches(1'b1, 1'b0, 1'b0);
        cycles(4);
        start = position();
        cycles(16);
        `CHECK(position() == start + 4, "with the edge held the code moves by 1/16 an update")
        latches(1'b0, 1'b0, 1'b0);
        cycles(8);
        latches(1'b1, 1'b0, 1'b0);
        cycles(4);
        `CHECK(held && !lost, "a skip out of the edge window keeps the edge held")
        report_sum(130);
        $sformat(name, "a sum of 130 drops the held edge (%0d) and its fraction (%0d), without a loss pulse", held, frac);
        `CHECK(!held && !lol_seen() && frac == 4'd0, name)

        // a sample out of the window between the two sums
        start_at(9'd300);
        wander(64, -1);
        report_sum(128);
        wander(63, 30);
        report_sum(128);
        `CHECK(!held, "no held edge when one sample left the window before the second sum")
        wander(63, -1);
        report_sum(128);
        wander(63, -1);
        report_sum(128);
        cycles(1);
        `CHECK(held, "edge held after two more clean sums")
        start_at(9'd300);
        `CHECK(!held, "a load clears the held edge")
        locked_at(9'd300, 4'd0);
        `CHECK(held && lock, "a preset lock loads the held edge")
        latches(1'b0, 1'b0, 1'b0);
        cycles(1);
        start_at(9'd300);

        // strayed sums before the edge is held: good sums with a sample out of the window and a
        // steady code, flagged on every second one in a row
        start_at(9'd300);
        wander(64, -1);
        report_sum(128);
        void'(strays_seen());
        wander_sum(30);
        `CHECK(strays_seen() == 0, "a sample out of the window in the second good sum is no stray")
        wander_sum(30);
        `CHECK(strays_seen() == 0 && !held, "the first strayed sum after two good ones is not flagged")
        wander_sum(30);
        `CHECK(strays_seen() == 1 && !held, "the second strayed sum in a row is flagged")
        wander_sum(30);
        `CHECK(strays_seen() == 0, "the third is not, it starts the next pair")
        wander_sum(30);
        `CHECK(strays_seen() == 1, "the fourth is")
        wander_sum(30);
        wander_sum(-1);
        wander_sum(30);
        `CHECK(strays_seen() == 0 && !held, "a clean sum between two strayed ones breaks the pair")
        wander_sum(30);
        `CHECK(strays_seen() == 1, "the next strayed sum completes a new pair")
        report_sum(131);
        wander_sum(30);
        wander_sum(30);
        `CHECK(strays_seen() == 0, "no stray within two sums of a far one")
        wander_sum(30);
        `CHECK(strays_seen() == 0, "the first strayed sum after the far one's two good sums is not flagged")
        wander_sum(30);
        `CHECK(strays_seen() == 1, "the second is")

        // A pull-in moves the code a step an update with the ring slipping, so it never strays.
        start_at(9'd300);
        wander(64, -1);
        report_sum(128);
        wander_sum(30);
        void'(strays_seen());
        repeat (2) begin
            latches(1'b0, 1'b0, 1'b0);
            cycles(1);
            latches(1'b1, 1'b0, 1'b0);
            cycles(62);
            report_sum(128);
        end
        `CHECK(strays_seen() == 0 && !held && int'(fine) >= 320, "a code that moved 8 codes or more in a sum is no stray")

        // once held, no sum strays
        start_at(9'd300);
        wander(64, -1);
        report_sum(128);
        wander_sum(-1);
        cycles(1);
        void'(strays_seen());
        repeat (4) wander_sum(30);
        `CHECK(held && strays_seen() == 0, "no stray with the edge held")
        start_at(9'd300);
        void'(strays_seen());

        // the decision handed to calibration
        start_at(9'd256);
        latches(1'b1, 1'b0, 1'b0);
        cycles(2);
        `CHECK(sample_decision == 2'sd1, "sample decision +1 when the rising edge reads late")
        latches(1'b0, 1'b1, 1'b0);
        cycles(1);
        latches(1'b0, 1'b1, 1'b0);
        cycles(1);
        `CHECK(sample_decision == -2'sd1, "sample decision -1 when the falling edge reads early")
        latches(1'b1, 1'b1, 1'b0);
        #1;
        `CHECK(sample_decision == -2'sd1, "sample decision -1 on a rotation from 01 to 11")
        cycles(1);
        latches(1'b0, 1'b1, 1'b1);
        #1;
        `CHECK(sample_decision == 2'sd1, "sample decision +1 on a rotation from 11 back to 01")

        // edge polarity
        start_at(9'd256);
        latches(1'b1, 1'b0, 1'b0);
        cycles(2);
        `CHECK(!fall, "a sample in the rising window gives fall 0")
        latches(1'b0, 1'b1, 1'b1);
        cycles(2);
        `CHECK(fall, "a sample in the falling window gives fall 1")
        latches(1'b0, 1'b0, 1'b1);
        cycles(2);
        `CHECK(fall, "fall holds through samples with x1 = x2 = 0")
        latches(1'b1, 1'b1, 1'b0);
        cycles(2);
        `CHECK(fall, "fall holds through samples with x1 = x2 = 1")
        start_at(9'd300);
        `CHECK(fall, "fall holds through a load")
        latches(1'b1, 1'b0, 1'b1);
        cycles(2);
        `CHECK(!fall, "a sample in the rising window after a falling one gives fall 0")
        enable = 1'b0;
        latches(1'b0, 1'b1, 1'b0);
        cycles(2);
        `CHECK(!fall, "fall holds while tracking is disabled")
        enable = 1'b1;
        cycles(2);
        `CHECK(fall, "a falling-window sample sets fall again once enabled")
        #1 rst_n = 1'b0;
        #1;
        `CHECK(!fall, "reset gives fall 0")
        #1000 rst_n = 1'b1;
        latches(1'b0, 1'b0, 1'b0);

        $display("DONE");
        $finish;
    end

endmodule
