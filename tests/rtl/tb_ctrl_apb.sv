// tumiclk_ctrl through its APB port, on the behavioural ring and the duty plant: register access,
// start-up to the duty trim, the code override with its fall preset, a stopped reference, enable,
// inj_off, start, nsel and the no-band error.
// sources: tests/rtl/ring_model.sv tests/rtl/duty_plant.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_ctrl_apb;

    localparam real F_BAND0 = 4.4e9;
    localparam real F_TARGET = 6.4e9;
    localparam real REF_PERIOD = 2500.0;
    localparam real PCLK_PERIOD = 7730.0;
    localparam real DUTY_STEP = 0.25;
    localparam real DUTY_D0 = 50.6;
    localparam int  NO_FLIP = 99;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] CODES = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] COUNT = 3'd4;

    // CTRL words
    localparam logic [15:0] RUN = 16'h0025;
    localparam logic [15:0] RUN_START = 16'h002D;
    localparam logic [15:0] RUN_NO_DUTY = 16'h0005;
    localparam logic [15:0] RUN_INJ_OFF = 16'h0035;
    localparam logic [15:0] RUN_CODE_OVR = 16'h0065;
    localparam logic [15:0] STOP = 16'h0024;

    // STATUS bits
    localparam int LOCK = 0;
    localparam int LOL = 1;
    localparam int ERR = 2;
    localparam int CAL_DONE = 3;
    localparam int DUTY_DONE = 6;
    localparam int DUTY_ERR = 7;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        pclk = 1'b0;
    logic        presetn = 1'b1;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

    logic        div_ck;
    logic        ring_div;
    logic        bb0;
    logic        bb1;
    logic        bb2;
    logic        dec;
    logic [14:0] cen;
    logic [8:0]  fine;
    logic [3:0]  frac;
    logic        inj_en;
    logic        fall;
    logic [4:0]  dly;
    logic [1:0]  nsel;
    logic        chop;
    logic [3:0]  up;
    logic [3:0]  dn;
    logic        lock;
    logic        lol;
    logic        err;
    logic        lost;
    logic        cal_done;
    logic        cal_end;
    logic        duty_done;
    logic        duty_err;
    logic [1:0]  ctrl_state;
    logic [3:0]  band;
    logic [10:0] count;

    tumiclk_ctrl dut (
        .*,
        .ovr_en    (1'b0),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd0),
        .ovr_fine  (9'd0),
        .ovr_frac  (4'd0),
        .ovr_dly   (5'd0),
        .ovr_fall  (1'b0)
    );

    ring_model #(.F_BAND0(F_BAND0), .BETA(0.26)) ring (
        .ref_ck(ref_ck),
        .cen   (cen),
        .fine  (fine),
        .inj_en(inj_en),
        .dly   (dly),
        .div_ck(ring_div),
        .bb0   (bb0),
        .bb1   (bb1),
        .bb2   (bb2)
    );

    duty_plant #(.PERIOD(REF_PERIOD)) plant (
        .ref_ck(ref_ck),
        .chop  (chop),
        .up    (up),
        .dn    (dn),
        .dec   (dec)
    );

    // clocks
    // The model places divider edges only up to the next reference edge, so while the reference
    // is stopped a free-running divider stands in for the ring.
    bit  ref_run = 1'b1;
    bit  free_div = 1'b0;
    logic div_free = 1'b0;

    always #(PCLK_PERIOD / 2.0) pclk = !pclk;
    always #1243 div_free = !div_free;

    always begin
        wait (ref_run);
        while (ref_run) begin
            ref_ck = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_ck = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    assign div_ck = free_div ? div_free : ring_div;

    // monitors
    int   ref_edges = 0;
    int   inj_cycles = 0;
    int   searches = 0;
    int   duty_changes = 0;
    logic [1:0] last_state = 2'd0;
    real  lock_fell = -1.0;
    real  lol_rose = -1.0;

    always @(posedge ref_ck) begin
        ref_edges++;
        inj_cycles += inj_en;
        #2;
        if (ctrl_state == 2'd1 && last_state != 2'd1)
            searches++;
        last_state = ctrl_state;
    end

    always @(negedge lock) lock_fell = $realtime;
    always @(posedge lol) lol_rose = $realtime;
    always @(chop, up, dn) duty_changes++;

    // fall may change on a falling ref_ck edge only
    realtime ref_fell = -1.0;
    int      fall_changes = 0;
    int      fall_misplaced = 0;

    always @(negedge ref_ck) ref_fell = $realtime;

    always @(fall) begin
        if (rst_n === 1'b1) begin
            fall_changes++;
            if (ref_ck !== 1'b0 || $realtime != ref_fell)
                fall_misplaced++;
        end
    end

    // APB transfers
    `include "apb_master.svh"

    string name;

    task automatic expect_read(input logic [2:0] address, input logic [15:0] mask,
                               input logic [15:0] expected, input string what);
        logic [15:0] data;
        apb_read(address, data);
        $sformat(name, "%s: reads 0x%04h, 0x%04h under mask 0x%04h", what, data, expected, mask);
        `CHECK((data & mask) === expected, name)
    endtask

    // a write reaches ref_ck, and a snapshot comes back, within a few cycles of each clock
    task automatic settle();
        repeat (8) @(posedge pclk);
        repeat (8) @(posedge ref_ck);
        repeat (8) @(posedge pclk);
    endtask

    // waits on lock, cal_done, duty_done or err
    typedef enum {
        LOCKED,
        CALIBRATED,
        TRIMMED,
        FAILED
    } event_t;

    function automatic bit seen(input event_t which);
        case (which)
            LOCKED:     return lock === 1'b1;
            CALIBRATED: return cal_done === 1'b1;
            TRIMMED:    return duty_done === 1'b1;
            default:    return err === 1'b1;
        endcase
    endfunction

    task automatic wait_for(input int limit, input event_t which, output int cycles);
        cycles = 0;
        while (!seen(which) && cycles < limit) begin
            @(negedge ref_ck);
            cycles++;
        end
    endtask

    task automatic wait_lock(input string what);
        int cycles;
        wait_for(8000, LOCKED, cycles);
        $display("%s: lock after %.2f us, band %0d fine %0d", what, cycles * 2.5e-3, $countones(cen), fine);
        $sformat(name, "%s: locks within 20 us", what);
        `CHECK(lock && inj_en && !err, name)
    endtask

    // expected duty trim, from the duty error rather than from dec
    function automatic bit reads_high(input int code, input real threshold);
        return (DUTY_D0 + DUTY_STEP * code - 50.0) / DUTY_STEP > threshold;
    endfunction

    function automatic int flip_code(input real threshold);
        for (int code = -14; code <= 15; code++)
            if (!reads_high(code - 1, threshold) && reads_high(code, threshold))
                return code;
        return NO_FLIP;
    endfunction

    function automatic int trim_code();
        return int'(up) - int'(dn);
    endfunction

    task automatic duty_case(input real offset, input string what);
        int first;
        int second;
        int want;
        int cycles;
        first = flip_code(-offset);
        second = flip_code(offset);
        // flips half a code below the flip codes, a midpoint between two codes to the one nearer 0
        want = $rtoi((first + second - 1) / 2.0);
        wait_for(2000, TRIMMED, cycles);
        $display("%s: duty trim done after %0d cycles at %0d, flip codes %0d and %0d", what, cycles,
                 trim_code(), first, second);
        $sformat(name, "%s: duty trim settles at %0d, midway between flip codes %0d and %0d", what, want,
                 first, second);
        `CHECK(duty_done && !duty_err && trim_code() == want && second - first == 2 * int'(offset), name)
        settle();
        $sformat(name, "%s: STATUS duty_done", what);
        expect_read(STATUS, 16'h00FF, 16'h0069, name);
        $sformat(name, "%s: TRIM reads dly, up and dn in use", what);
        expect_read(TRIM, 16'hFF1F, {dn, up, 3'd0, dly}, name);
    endtask

    initial begin
        logic [15:0] data;
        logic [3:0]  band_before;
        logic [8:0]  fine_before;
        logic [4:0]  dly_before;
        logic        fall_before;
        logic [3:0]  up_before;
        logic [3:0]  dn_before;
        int          cycles;
        int          edges;
        int          trim_before;
        real         stop_time;
        real         elapsed;

        plant.d0 = DUTY_D0;
        plant.offset = 3.0;

        // reset values
        #1;
        rst_n = 1'b0;
        presetn = 1'b0;
        #(3.0 * PCLK_PERIOD);
        `CHECK(nsel == 2'd2 && !inj_en && !lock && !lol && !chop && up == 4'd0 && dn == 4'd0 && prdata == 16'h0000,
               "reset: nsel 2, injection off, no lock, duty trim idle at 0, prdata 0")
        rst_n = 1'b1;
        presetn = 1'b1;
        duty_changes = 0;
        settle();
        expect_read(CTRL, 16'hFFFF, 16'h0025, "reset: CTRL enable, nsel 2, duty_en");
        expect_read(STATUS, 16'hFFFF, 16'h0010, "reset: STATUS search, no lock");
        expect_read(TRIM, 16'hFFFF, 16'h0010, "reset: TRIM dly 16, up and dn 0");
        expect_read(CODES, 16'h01FF, 16'h0100, "reset: CODES fine 256");
        for (int address = 5; address < 8; address++) begin
            apb_write(3'(address), 16'hFFFF);
            $sformat(name, "address %0d", address);
            expect_read(3'(address), 16'hFFFF, 16'h0000, {name, " reads 0 after a write of 0xFFFF"});
        end
        expect_read(CTRL, 16'hFFFF, 16'h0025, "CTRL kept through writes of addresses 5 to 7");
        apb_write(STATUS, 16'hFFFD);
        apb_write(COUNT, 16'hFFFF);
        apb_write(CTRL, 16'h0027);
        settle();
        expect_read(CTRL, 16'hFFFF, 16'h0025, "CTRL nsel 3 is ignored");
        `CHECK(nsel == 2'd2, "nsel output stays 2 after a write of nsel 3")
        expect_read(STATUS, 16'hFFFE, 16'h0010, "STATUS read-only bits kept through writes");

        // start-up to lock, calibration and duty trim with a comparator offset of +3 codes
        wait_lock("start-up");
        settle();
        expect_read(STATUS, 16'h00FF & ~16'h0008, 16'h0021, "locked: STATUS lock, state track");
        wait_for(12000, CALIBRATED, cycles);
        $display("calibration done after %0d more cycles at dly %0d", cycles, dly);
        `CHECK(cal_done && !cal_end && lock, "calibration done in lock")
        `CHECK(duty_changes == 0 && !chop, "duty trim still at 0 with chop low until the calibration is done")
        duty_case(3.0, "offset +3");
        expect_read(STATUS, 16'h0108, 16'h0008, "calibrated: STATUS cal_done, cal_end clear");
        expect_read(CODES, 16'hF000, {band, 12'd0}, "locked: CODES band");
        apb_read(CODES, data);
        $sformat(name, "locked: CODES fine %0d within one code of the output %0d", data[8:0], fine);
        `CHECK(int'(data[8:0]) - int'(fine) <= 1 && int'(fine) - int'(data[8:0]) <= 1, name)
        apb_read(COUNT, data);
        $sformat(name, "locked: COUNT reads %0d, within one of 128", data);
        `CHECK(data >= 16'd127 && data <= 16'd129, name)

        // A buffer duty of 56% is beyond the trim, so both phases run out at the bottom and the trim
        // stays there with range_err.
        // Toggling duty_en reruns the trim.
        plant.d0 = 56.0;
        apb_write(CTRL, RUN_NO_DUTY);
        settle();
        apb_write(CTRL, RUN);
        wait_for(2000, TRIMMED, cycles);
        $sformat(name, "duty 56%%: trim ends at %0d (-15) with range_err", trim_code());
        `CHECK(duty_done && duty_err && trim_code() == -15, name)
        settle();
        expect_read(STATUS, 16'h00C0, 16'h00C0, "duty 56%: STATUS duty_done and duty_err");
        plant.d0 = DUTY_D0;

        // duty_en off and on again, now with an offset of -3 codes
        plant.offset = -3.0;
        apb_write(CTRL, RUN_NO_DUTY);
        settle();
        `CHECK(!duty_done && !chop, "duty_en low stops the duty trim")
        expect_read(STATUS, 16'h0040, 16'h0000, "duty_en low: STATUS duty_done clear");
        apb_write(CTRL, RUN);
        duty_case(-3.0, "offset -3");

        // CODES is ignored without code_ovr
        trim_before = trim_code();
        band_before = band;
        fine_before = fine;
        apb_write(CODES, 16'h50C8);
        apb_write(TRIM, 16'h4307);
        settle();
        `CHECK(band == band_before && dly != 5'd7 && trim_code() == trim_before && lock,
               "CODES and TRIM writes without code_ovr are ignored")
        expect_read(CODES, 16'hF000, {band_before, 12'd0}, "CODES still reads the band in use");

        // code_ovr takes the codes in use, then the written ones
        @(negedge ref_ck);
        band_before = band;
        fine_before = fine;
        dly_before = dly;
        up_before = up;
        dn_before = dn;
        fall_before = fall;
        apb_write(CTRL, RUN_CODE_OVR);
        settle();
        $sformat(name, "code_ovr: band %0d fine %0d dly %0d trim %0d/%0d kept from %0d %0d %0d %0d/%0d", band,
                 fine, dly, up, dn, band_before, fine_before, dly_before, up_before, dn_before);
        `CHECK(band == band_before && int'(fine) - int'(fine_before) <= 1 && int'(fine_before) - int'(fine) <= 1 &&
               dly == dly_before && up == up_before && dn == dn_before, name)
        `CHECK(inj_en && !lock && ctrl_state == 2'd3, "code_ovr: loop parked with injection on")
        $sformat(name, "code_ovr: fall %b kept from %b", fall, fall_before);
        `CHECK(fall === fall_before, name)
        expect_read(CODES, 16'hF3FF, {band, 2'd0, fall, fine}, "code_ovr: CODES reads the codes taken over");
        apb_write(CODES, 16'h50C8);
        settle();
        `CHECK(cen == 15'h001F && fine == 9'd200 && $countones(ring.cen) == 5 && ring.fine == 9'd200,
               "code_ovr: CODES band 5, fine 200 reach the ring")
        expect_read(CODES, 16'hFFFF, 16'h50C8, "code_ovr: CODES reads back");
        `CHECK(fall === 1'b0, "code_ovr: CODES fall 0 reaches pulsegen")
        apb_write(CODES, 16'h52C8);
        settle();
        `CHECK(fall === 1'b1 && cen == 15'h001F && fine == 9'd200, "code_ovr: CODES fall 1 reaches pulsegen alone")
        expect_read(CODES, 16'hFFFF, 16'h52C8, "code_ovr: CODES reads back fall");
        expect_read(STATUS, 16'h0200, 16'h0200, "code_ovr: STATUS fall");
        apb_write(TRIM, 16'h0307);
        settle();
        `CHECK(dly == 5'd7 && up == 4'd3 && dn == 4'd0 && ring.dly == 5'd7 && plant.up == 4'd3,
               "code_ovr: TRIM dly 7, up 3 reach the pulse path and the buffer")
        expect_read(TRIM, 16'hFFFF, 16'h0307, "code_ovr: TRIM reads back up");
        apb_write(TRIM, 16'h4007);
        settle();
        `CHECK(dly == 5'd7 && up == 4'd0 && dn == 4'd4, "code_ovr: TRIM dn 4 reaches the buffer")
        expect_read(TRIM, 16'hFFFF, 16'h4007, "code_ovr: TRIM reads back dn");
        expect_read(STATUS, 16'h00FD, 16'h0030, "code_ovr: STATUS parked, no lock, no calibration");
        // a preset against track's polarity, which gives way to track's once code_ovr is cleared
        fall_before = !dut.track_fall;
        apb_write(CODES, {4'h5, 2'd0, fall_before, 9'd200});
        settle();
        $sformat(name, "code_ovr: fall preset %b against track's %b reaches pulsegen", fall, dut.track_fall);
        `CHECK(fall === fall_before, name)
        // samp_ck moved 12 ps early puts the balance at dly 37, past the trim's end
        ring.s0 = -12.0;
        edges = searches;
        apb_write(CTRL, RUN);
        wait (dut.reg_code_ovr === 1'b0);
        @(negedge ref_ck);
        #1;
        $sformat(name, "code_ovr cleared: fall %b follows track's %b again, not the preset", fall, dut.track_fall);
        `CHECK(fall === dut.track_fall && fall !== fall_before, name)
        wait_lock("code_ovr cleared");
        `CHECK(searches == edges + 1, "clearing code_ovr runs the band search once")
        wait_for(12000, TRIMMED, cycles);
        `CHECK(cal_done && duty_done, "calibration and duty trim done again after code_ovr")
        `CHECK(cal_end && dly == 5'd31, "balance past the trim's end: cal_end at dly 31")
        settle();
        expect_read(STATUS, 16'h0108, 16'h0108, "balance past the trim's end: STATUS cal_done and cal_end");
        ring.s0 = 0.0;

        // stopped reference in lock
        repeat (100) @(negedge ref_ck);
        expect_read(STATUS, 16'h0001, 16'h0001, "before the stop: STATUS lock");
        `CHECK(!lol, "before the stop: lol output low")
        @(posedge ref_ck);
        #300;
        ref_run = 1'b0;
        free_div = 1'b1;
        stop_time = $realtime;
        edges = ref_edges;
        elapsed = 0.0;
        data = 16'h0001;
        while (data[1:0] != 2'b10 && elapsed < 2.0e6) begin
            apb_read(STATUS, data);
            elapsed = $realtime - stop_time;
        end
        $sformat(name, "reference stopped: STATUS lock 0, lol 1 after %.0f ns (2 us at most)", elapsed / 1000.0);
        `CHECK(data[1:0] == 2'b10 && elapsed <= 2.0e6, name)
        $sformat(name, "reference stopped: lock output fell after %.0f ns, lol rose after %.0f ns (2 us at most)",
                 (lock_fell - stop_time) / 1000.0, (lol_rose - stop_time) / 1000.0);
        `CHECK(!lock && lol && lock_fell > stop_time && lock_fell - stop_time <= 2.0e6 &&
               lol_rose > stop_time && lol_rose - stop_time <= 2.0e6, name)
        `CHECK(ref_edges == edges, "reference stopped: no ref_ck edge since the stop")
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h0003, 16'h0002, "reference stopped: lol clear refused");
        repeat (100) @(posedge pclk);
        `CHECK(ref_edges == edges && !lock && lol, "reference stopped: lock low and lol high 100 pclk cycles on")

        // the reference returns and the loop searches again
        @(posedge div_free);
        #700;
        edges = searches;
        free_div = 1'b0;
        ref_run = 1'b1;
        cycles = 0;
        while (ctrl_state != 2'd1 && cycles < 100) begin
            @(negedge ref_ck);
            cycles++;
        end
        $sformat(name, "reference back: band search after %0d cycles (4 at most, before any count)", cycles);
        `CHECK(ctrl_state == 2'd1 && !inj_en && searches == edges + 1 && cycles <= 4, name)
        wait_lock("reference back");
        settle();
        expect_read(STATUS, 16'h0003, 16'h0003, "reference back: STATUS lock, lol kept");
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h0003, 16'h0001, "reference back: lol cleared by a write of 1");
        `CHECK(lol, "reference back: lol output sticky until reset")

        // enable low holds the loop idle with injection off
        apb_write(CTRL, STOP);
        settle();
        inj_cycles = 0;
        fine_before = fine;
        band_before = band;
        repeat (2000) @(negedge ref_ck);
        $sformat(name, "enable low: %0d cycles of injection in 2000, state %0d", inj_cycles, ctrl_state);
        `CHECK(inj_cycles == 0 && !lock && ctrl_state == 2'd3 && fine == fine_before && band == band_before, name)
        expect_read(STATUS, 16'h003D, 16'h0030, "enable low: STATUS parked, no lock, no error");
        edges = searches;
        apb_write(CTRL, RUN);
        wait_lock("enable high again");
        `CHECK(searches == edges + 1, "enable high runs the band search once")

        // inj_off forces injection off
        apb_write(CTRL, RUN_INJ_OFF);
        settle();
        inj_cycles = 0;
        repeat (1000) @(negedge ref_ck);
        $sformat(name, "inj_off: %0d cycles of injection in 1000", inj_cycles);
        `CHECK(inj_cycles == 0, name)
        expect_read(CTRL, 16'hFFFF, RUN_INJ_OFF, "inj_off: CTRL reads back");
        apb_write(CTRL, RUN);
        settle();
        wait_lock("inj_off cleared");

        // start reruns the search
        repeat (200) @(negedge ref_ck);
        edges = searches;
        apb_write(CTRL, RUN_START);
        settle();
        `CHECK(searches == edges + 1 && !lock, "start: one band search")
        expect_read(CTRL, 16'hFFFF, RUN, "start: CTRL reads start clear once delivered");
        wait_lock("after start");

        // a new division ratio
        edges = searches;
        apb_write(CTRL, 16'h0023);
        settle();
        `CHECK(nsel == 2'd1 && searches == edges + 1, "nsel 1: divider pins follow CTRL and the search runs")
        expect_read(CTRL, 16'hFFFF, 16'h0023, "nsel 1: CTRL reads back");
        wait_lock("nsel 1");
        apb_write(CTRL, RUN);
        settle();
        `CHECK(nsel == 2'd2 && searches == edges + 2, "nsel 2 again: another search")
        wait_lock("nsel 2 again");

        // a reference that fits no band
        ring.scale = 0.6;
        apb_write(CTRL, RUN_START);
        wait_for(8000, FAILED, cycles);
        $display("ring 40%% slow: err after %0d cycles", cycles);
        `CHECK(err && !inj_en && !lock && ctrl_state == 2'd3, "no band: err with injection off, loop parked")
        settle();
        expect_read(STATUS, 16'h003D, 16'h0034, "no band: STATUS err, state parked, no lock");
        ring.scale = 1.0;
        apb_write(CTRL, RUN_START);
        settle();
        `CHECK(!err && ctrl_state == 2'd1, "start clears err and searches")
        wait_lock("after the no-band error");
        settle();
        expect_read(STATUS, 16'h0005, 16'h0001, "after the no-band error: STATUS lock, no err");

        $sformat(name, "fall changed %0d times, %0d of them off a falling ref_ck edge (0)", fall_changes,
                 fall_misplaced);
        `CHECK(fall_changes >= 2 && fall_misplaced == 0, name)

        $display("DONE");
        $finish;
    end

endmodule
