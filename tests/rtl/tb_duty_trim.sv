// duty_trim against a behavioural buffer and detector: offset cancellation, the averagers' wait, chop
// phases, trim range and the bound past an end, override, reset and the duty deck's d_cosim wrapper.
// sources: tests/rtl/duty_plant.sv rtl/duty_trim.sv rtl/tumiclk_duty_cosim.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_duty_trim;

    localparam real PERIOD = 2500.0;
    localparam real STEP = 0.25;
    localparam int  NO_FLIP = 99;

    real offsets[3] = '{3.0, -3.0, 0.0};
    real duties[7] = '{52.85, 51.3, 50.07, 49.86, 49.2, 48.1, 47.05};

    logic       ref_ck = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       ovr = 1'b0;
    logic [3:0] ovr_up = 4'd0;
    logic [3:0] ovr_dn = 4'd0;
    logic       dec;
    logic       chop;
    logic [3:0] up;
    logic [3:0] dn;
    logic       done;
    logic       range_err;

    duty_trim dut (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .start    (start),
        .dec      (dec),
        .ovr      (ovr),
        .ovr_up   (ovr_up),
        .ovr_dn   (ovr_dn),
        .chop     (chop),
        .up       (up),
        .dn       (dn),
        .done     (done),
        .range_err(range_err)
    );

    duty_plant plant (
        .ref_ck(ref_ck),
        .chop  (chop),
        .up    (up),
        .dn    (dn),
        .dec   (dec)
    );

    always #1250 ref_ck = !ref_ck;

    // a copy that reads its decisions one cycle early, which the plant must catch
    logic       early_start = 1'b0;
    logic       early_dec;
    logic       early_chop;
    logic [3:0] early_up;
    logic [3:0] early_dn;
    logic       early_done;
    logic       early_range_err;

    duty_trim #(.SETTLE(7)) early (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .start    (early_start),
        .dec      (early_dec),
        .ovr      (1'b0),
        .ovr_up   (4'd0),
        .ovr_dn   (4'd0),
        .chop     (early_chop),
        .up       (early_up),
        .dn       (early_dn),
        .done     (early_done),
        .range_err(early_range_err)
    );

    duty_plant early_plant (
        .ref_ck(ref_ck),
        .chop  (early_chop),
        .up    (early_up),
        .dn    (early_dn),
        .dec   (early_dec)
    );

    // wrappers started 4 and 20 edges after reset, outputs {chop, up, dn, done, range_err}
    logic        wrapper_rst_n = 1'b1;
    logic        soon_dec;
    logic        late_dec;
    logic [10:0] soon_out;
    logic [10:0] late_out;

    tumiclk_duty_cosim #(.START_CYCLES(4)) soon (
        .din ({ref_ck, wrapper_rst_n, soon_dec}),
        .dout(soon_out)
    );

    duty_plant soon_plant (
        .ref_ck(ref_ck),
        .chop  (soon_out[10]),
        .up    (soon_out[9:6]),
        .dn    (soon_out[5:2]),
        .dec   (soon_dec)
    );

    tumiclk_duty_cosim #(.START_CYCLES(20)) late (
        .din ({ref_ck, wrapper_rst_n, late_dec}),
        .dout(late_out)
    );

    duty_plant late_plant (
        .ref_ck(ref_ck),
        .chop  (late_out[10]),
        .up    (late_out[9:6]),
        .dn    (late_out[5:2]),
        .dec   (late_dec)
    );

    // first output change of each wrapper
    real soon_first = -1.0;
    real late_first = -1.0;

    always @(soon_out)
        if (soon_first < 0.0 && $realtime > 1.0)
            soon_first = $realtime;

    always @(late_out)
        if (late_first < 0.0 && $realtime > 1.0)
            late_first = $realtime;

    // Icarus 13 can report a concatenation of known variables as unknown, so we pass it through a
    // vector argument before testing it.
    function automatic bit has_unknown(input logic [63:0] bits);
        return $isunknown(bits);
    endfunction

    // unknown outputs after the first reset
    bit watching = 1'b0;
    int unknown = 0;

    always @(negedge ref_ck)
        if (watching)
            unknown += has_unknown({chop, up, dn, done, range_err, soon_out, late_out});

    // trim code where chop rose
    int chop_code = NO_FLIP;

    always @(posedge chop)
        chop_code = int'(up) - int'(dn);

    function automatic int trim_code();
        return int'(up) - int'(dn);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Expected results, written from the duty error rather than from dec. The unswapped phase reads
    // high where error + offset > 0 and the swapped one where -error + offset < 0.
    function automatic bit reads_high(input real d0, input int code, input real threshold);
        return (d0 + STEP * code - 50.0) / STEP > threshold;
    endfunction

    function automatic int flip_code(input real d0, input real threshold);
        for (int code = -14; code <= 15; code++)
            if (!reads_high(d0, code - 1, threshold) && reads_high(d0, code, threshold))
                return code;
        return NO_FLIP;
    endfunction

    // A phase with no flip inside the trim takes one half a code past the end it runs to, which is
    // flip code 16 past the top and -15 past the bottom.
    function automatic int bound_code(input real d0, input real threshold);
        int code;
        code = flip_code(d0, threshold);
        if (code != NO_FLIP)
            return code;
        return reads_high(d0, 15, threshold) ? -15 : 16;
    endfunction

    // The flips lie half a code below the flip codes, and a midpoint half way between two codes goes
    // to the one nearer code 0 ($rtoi truncates toward zero).
    task automatic expected(input real d0, input real offset, output int code, output bit error,
                            output int first, output int second);
        first = bound_code(d0, -offset);
        second = bound_code(d0, offset);
        error = first == -15 || first == 16 || second == -15 || second == 16;
        code = $rtoi((first + second - 1) / 2.0);
    endtask

    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (!done && cycles < limit) begin
            @(negedge ref_ck);
            cycles++;
        end
    endtask

    // one search from the held code, then 200 cycles of hold
    task automatic trim_case(input real d0, input real offset);
        int    want;
        bit    want_error;
        int    first;
        int    second;
        int    cycles;
        int    changes;
        real   zero;
        string name;
        string label;

        expected(d0, offset, want, want_error, first, second);
        zero = (50.0 - d0) / STEP;
        name = $sformatf("d0 %.3f%%, offset %+.1f codes", d0, offset);

        @(negedge ref_ck);
        start = 1'b0;
        @(negedge ref_ck);
        plant.d0 = d0;
        plant.offset = offset;
        plant.clear();
        chop_code = NO_FLIP;
        start = 1'b1;
        wait_done(2000, cycles);
        $display("%s: code %0d, range_err %b after %0d cycles, flips %0d and %0d, zero %.2f", name,
                 trim_code(), range_err, cycles, first, second, zero);

        if (!want_error) begin
            label = $sformatf("%s: settles at %0d, midway between flip codes %0d and %0d", name, want,
                              first, second);
            `CHECK(done && !range_err && trim_code() == want, label)
            label = $sformatf("%s: within one code of the true zero %.2f", name, zero);
            `CHECK(done && trim_code() - zero <= 1.0 && zero - trim_code() <= 1.0, label)
            label = $sformatf("%s: chop rises at flip code %0d and falls at done", name, first);
            `CHECK(plant.chop_rises == 1 && plant.chop_falls == 1 && !chop &&
                   (chop_code == first || chop_code == first - 1), label)
        end else begin
            label = $sformatf("%s: out of range, settles at %0d between bounds %0d and %0d with range_err",
                              name, want, first, second);
            `CHECK(done && range_err && trim_code() == want, label)
            label = $sformatf("%s: no further from the true zero %.2f than code 0, within half a code", name,
                              zero);
            `CHECK(done && magnitude(trim_code() - zero) <= magnitude(zero) + 0.5, label)
            label = $sformatf("%s: both phases run, chop rises once and falls at done", name);
            `CHECK(plant.chop_rises == 1 && plant.chop_falls == 1 && !chop, label)
        end
        label = $sformatf("%s: every change at least 9 cycles after the last", name);
        `CHECK(plant.shortest >= 9.0 * PERIOD, label)
        label = $sformatf("%s: never both banks on, no decision at exactly zero", name);
        `CHECK(plant.both_banks == 0 && plant.ties == 0, label)

        changes = plant.changes;
        repeat (200) @(negedge ref_ck);
        label = $sformatf("%s: trim and done held for 200 cycles", name);
        `CHECK(done && plant.changes == changes && trim_code() == want, label)
    endtask

    // A case written in codes, against the result worked out by hand from the plant. Each buffer
    // offset lies 0.3 of a code further from zero than its round value, so that no reading falls
    // exactly on zero.
    task automatic offset_case(input real buffer, input real offset, input int want, input bit want_error);
        string label;
        trim_case(50.0 + STEP * buffer, offset);
        if (want_error)
            label = $sformatf("buffer %+.1f, comparator %+.1f codes: a phase runs out, settles at %0d with range_err",
                              buffer, offset, want);
        else
            label = $sformatf("buffer %+.1f, comparator %+.1f codes: settles at %0d with range_err low", buffer,
                              offset, want);
        `CHECK(done && range_err == want_error && trim_code() == want, label)
        if (!want_error) begin
            label = $sformatf("buffer %+.1f, comparator %+.1f codes: within half a code of the centre %.1f",
                              buffer, offset, -buffer);
            `CHECK(trim_code() + buffer <= 0.5 && -trim_code() - buffer <= 0.5, label)
        end
    endtask

    initial begin
        int    want;
        bit    want_error;
        int    first;
        int    second;
        int    cycles;
        int    held;
        string label;
        logic [10:0] soon_want;
        logic [10:0] late_want;

        soon_plant.d0 = 48.6;
        soon_plant.offset = 2.0;
        late_plant.d0 = 51.1;
        late_plant.offset = -3.0;

        // reset
        #1 rst_n = 1'b0;
        #1;
        `CHECK(!has_unknown({chop, up, dn, done, range_err}), "outputs known during reset")
        `CHECK({chop, up, dn, done, range_err} == 11'd0, "reset: trim 0, chop low, done and range_err low")
        `CHECK(!has_unknown({soon_out, late_out}), "wrapper: outputs known from time zero without a reset edge")
        #5000 rst_n = 1'b1;
        watching = 1'b1;
        repeat (20) @(negedge ref_ck);
        `CHECK({chop, up, dn, done} == 10'd0, "no search before start")

        // offsets of +3, -3 and 0 codes over the trim range, each walk from the code left by the last
        foreach (offsets[i])
            foreach (duties[j])
                trim_case(duties[j], offsets[i]);

        // midpoints of odd sum, one of them negative, where rounding toward zero would miss
        trim_case(49.925, 2.5);
        trim_case(51.05, -1.5);
        trim_case(51.05, 1.5);

        // out of range at either end, in the unswapped or the swapped phase
        trim_case(45.0, 3.0);
        trim_case(45.0, -3.0);
        trim_case(55.0, 3.0);
        trim_case(55.0, -3.0);
        trim_case(46.125, 0.0);
        trim_case(46.625, 3.0);
        trim_case(46.625, -3.0);
        trim_case(53.375, 3.0);
        trim_case(53.375, -3.0);
        trim_case(49.2, 0.0);

        // Comparator offsets of 8 and 15 codes either way, with buffer offsets of 0 and 5 codes
        // either way. With flips at -os - buffer and os - buffer, an offset of 15 codes puts one of
        // them beyond the trim's end for every buffer offset here, and the code settles midway
        // between the other flip and half a code past that end.
        offset_case(0.3, 8.0, 0, 1'b0);
        offset_case(5.3, 8.0, -5, 1'b0);
        offset_case(-5.3, 8.0, 5, 1'b0);
        offset_case(-5.3, -8.0, 5, 1'b0);
        offset_case(5.3, -8.0, -5, 1'b0);
        offset_case(0.3, -8.0, 0, 1'b0);
        offset_case(0.3, 15.0, 0, 1'b1);
        offset_case(5.3, 15.0, -3, 1'b1);
        offset_case(-5.3, 15.0, 3, 1'b1);
        offset_case(-5.3, -15.0, 3, 1'b1);
        offset_case(5.3, -15.0, -3, 1'b1);
        offset_case(0.3, -15.0, 0, 1'b1);

        // A buffer 12.3 codes off with the comparator's offset the same way: one phase flips at 8.3
        // codes from the centre, the other would flip at 16.3 and runs out, and the code settles at
        // the nearest code to the centre, mirrored alike.
        offset_case(-12.3, 4.0, 12, 1'b1);
        offset_case(12.3, -4.0, -12, 1'b1);

        // A flip next to either end of the trim: one phase turns at code -15 (or +15), the other well
        // inside, and the two cases are mirror images.
        offset_case(11.3, 3.0, -11, 1'b0);
        offset_case(-11.3, -3.0, 11, 1'b0);
        `CHECK(plant.chop_rises == 1, "flip at +15: the walk turns at the top code and the swapped phase runs")
        offset_case(11.3, -3.0, -11, 1'b0);
        offset_case(-11.3, 3.0, 11, 1'b0);

        // a long walk takes one step every 9 cycles
        trim_case(52.95, 0.0);
        `CHECK(plant.changes >= 10 && plant.shortest == 9.0 * PERIOD, "long walk: one step every 9 cycles")

        // a logic that waits 7 cycles gets unsettled decisions
        expected(49.2, 0.0, want, want_error, first, second);
        early_plant.d0 = 49.2;
        early_plant.offset = 0.0;
        @(negedge ref_ck);
        early_start = 1'b1;
        repeat (2000) @(negedge ref_ck);
        `CHECK(early_done && (early_range_err || int'(early_up) - int'(early_dn) != want),
               "the plant catches a 7-cycle wait")

        // override while held, unequal banks in both orders
        trim_case(48.6, 2.0);
        @(negedge ref_ck);
        ovr_up = 4'd5;
        ovr_dn = 4'd10;
        ovr = 1'b1;
        #1;
        `CHECK(up == 4'd5 && dn == 4'd10, "override: up 5, dn 10 at once")
        @(negedge ref_ck);
        ovr_up = 4'd12;
        ovr_dn = 4'd3;
        #1;
        `CHECK(up == 4'd12 && dn == 4'd3, "override: up 12, dn 3")
        repeat (100) @(negedge ref_ck);
        `CHECK(up == 4'd12 && dn == 4'd3 && !done && !chop, "override: held for 100 cycles, no search")
        expected(48.6, 2.0, want, want_error, first, second);
        ovr = 1'b0;
        #1;
        plant.clear();
        `CHECK(trim_code() == want, "override released: the held trim returns")
        wait_done(2000, cycles);
        `CHECK(done && !range_err && trim_code() == want && plant.chop_rises == 1 &&
               plant.shortest >= 9.0 * PERIOD,
               "override released with start high: a new search settles again")

        // override in the middle of a search
        expected(51.3, -3.0, want, want_error, first, second);
        @(negedge ref_ck);
        start = 1'b0;
        plant.d0 = 51.3;
        plant.offset = -3.0;
        @(negedge ref_ck);
        start = 1'b1;
        repeat (40) @(negedge ref_ck);
        ovr_up = 4'd0;
        ovr_dn = 4'd7;
        ovr = 1'b1;
        held = 0;
        repeat (300) begin
            @(negedge ref_ck);
            held += (up == 4'd0 && dn == 4'd7 && !done && !chop);
        end
        `CHECK(held == 300, "override in a search: trim forced, search stopped")
        ovr = 1'b0;
        #1;
        plant.clear();
        wait_done(2000, cycles);
        `CHECK(done && !range_err && trim_code() == want && plant.shortest >= 9.0 * PERIOD,
               "override in a search: released, the search settles")

        // start low goes idle and keeps the trim
        @(negedge ref_ck);
        start = 1'b0;
        repeat (3) @(negedge ref_ck);
        `CHECK(!done && !chop && trim_code() == want, "start low: done falls, trim held")

        // reset in the middle of a search, with range_err set
        trim_case(55.0, 3.0);
        @(negedge ref_ck);
        start = 1'b0;
        @(negedge ref_ck);
        plant.d0 = 49.2;
        start = 1'b1;
        repeat (30) @(negedge ref_ck);
        rst_n = 1'b0;
        #1;
        `CHECK({chop, up, dn, done, range_err} == 11'd0, "reset in a search: trim 0, flags low")
        @(negedge ref_ck);
        rst_n = 1'b1;
        start = 1'b0;

        // wrappers
        expected(48.6, 2.0, want, want_error, first, second);
        soon_want = {1'b0, 4'(want), 4'd0, 1'b1, 1'b0};
        label = $sformatf("wrapper: settles at %0d, read out as {chop, up, dn, done, range_err}", want);
        `CHECK(soon_out == soon_want, label)
        expected(51.1, -3.0, want, want_error, first, second);
        late_want = {1'b0, 4'd0, 4'(-want), 1'b1, 1'b0};
        label = $sformatf("wrapper: settles at %0d, dn bank read out", want);
        `CHECK(late_out == late_want, label)
        `CHECK(soon_first == 1250.0 + 13.0 * PERIOD, "wrapper: start 4 edges after reset, first read 10 edges later")
        `CHECK(late_first - soon_first == 16.0 * PERIOD, "wrapper: start 20 edges after reset delays it by 16")
        @(negedge ref_ck);
        wrapper_rst_n = 1'b0;
        #1;
        `CHECK(soon_out == 11'd0 && late_out == 11'd0, "wrapper: din reset clears the outputs")
        @(negedge ref_ck);
        wrapper_rst_n = 1'b1;
        repeat (1500) @(negedge ref_ck);
        `CHECK(soon_out == soon_want && late_out == late_want, "wrapper: after a din reset both settle again")

        watching = 1'b0;
        `CHECK(unknown == 0, "no unknown output bit after reset")

        $display("DONE");
        $finish;
    end

endmodule
