// tumiclk_ctrl's edge polarity with the latch outputs driven directly: fall follows track's decision
// half a reference cycle later, on the falling ref_ck edge and never on a rising one, the CODES fall
// preset takes over while code_ovr is set, and CODES bit 9 reads the polarity in use.
// sources: core
`timescale 1ps / 1fs
`include "check.svh"

module tb_fall;

    localparam real REF_PERIOD = 2500.0;
    localparam real PCLK_PERIOD = 7730.0;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] CODES = 3'd2;

    localparam logic [15:0] RUN = 16'h0025;
    localparam logic [15:0] RUN_CODE_OVR = 16'h0065;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_ck = 1'b0;
    logic        bb0 = 1'b0;
    logic        bb1 = 1'b0;
    logic        bb2 = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b1;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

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

    // Started from the override codes with the code held, so tracking runs at once and the latch
    // outputs below steer fall alone.
    tumiclk_ctrl dut (
        .*,
        .dec       (1'b0),
        .ovr_en    (1'b1),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b1),
        .ovr_band  (4'd8),
        .ovr_fine  (9'd256),
        .ovr_frac  (4'd0),
        .ovr_dly   (5'd16),
        .ovr_fall  (1'b0)
    );

    // clocks, with div_ck at 16 ring periods of 6.4 GHz
    always #(REF_PERIOD / 2.0) ref_ck = !ref_ck;
    always #(PCLK_PERIOD / 2.0) pclk = !pclk;
    always #1250 div_ck = !div_ck;

    // monitors
    realtime ref_rose = -1.0;
    realtime ref_fell = -1.0;
    realtime track_moved = -1.0;
    realtime fall_moved = -1.0;
    int      fall_changes = 0;
    int      on_rising = 0;
    int      off_falling = 0;

    always @(posedge ref_ck) ref_rose = $realtime;
    always @(negedge ref_ck) ref_fell = $realtime;
    always @(dut.track_fall) track_moved = $realtime;

    always @(fall) begin
        if (rst_n === 1'b1) begin
            fall_changes++;
            fall_moved = $realtime;
            if ($realtime == ref_rose)
                on_rising++;
            if (ref_ck !== 1'b0 || $realtime != ref_fell)
                off_falling++;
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

    task automatic settle();
        repeat (8) @(posedge pclk);
        repeat (8) @(posedge ref_ck);
        repeat (8) @(posedge pclk);
    endtask

    // latch outputs, changed in the low half of ref_ck as the latches resolve after samp_ck
    task automatic sample(input logic x0, input logic x1, input logic x2);
        @(negedge ref_ck);
        #300;
        {bb2, bb1, bb0} = {x2, x1, x0};
    endtask

    // One sample in a window of the given polarity, then samples between windows. fall must follow
    // track's decision exactly half a reference cycle after it and stay there.
    task automatic decide(input logic falling, input string what);
        int changes;
        changes = fall_changes;
        sample(1'b1, !falling, falling);
        sample(1'b0, 1'b1, 1'b1);
        repeat (4) @(posedge ref_ck);
        $sformat(name, "%s: track's fall %b, fall %b", what, dut.track_fall, fall);
        `CHECK(dut.track_fall === falling && fall === falling, name)
        $sformat(name, "%s: fall changed %0d time(s), %.0f ps after track's decision (1, %.0f ps)", what,
                 fall_changes - changes, fall_moved - track_moved, REF_PERIOD / 2.0);
        `CHECK(fall_changes - changes == 1 && fall_moved - track_moved == REF_PERIOD / 2.0, name)
        repeat (2) sample(1'b0, 1'b0, 1'b0);
        repeat (8) @(posedge ref_ck);
        $sformat(name, "%s: samples between windows keep fall %b", what, fall);
        `CHECK(fall === falling && fall_changes - changes == 1, name)
    endtask

    initial begin
        int changes;

        // reset
        #1;
        rst_n = 1'b0;
        presetn = 1'b0;
        #(3.0 * PCLK_PERIOD);
        `CHECK(fall === 1'b0, "reset: fall low")
        @(negedge ref_ck);
        #400;
        rst_n = 1'b1;
        presetn = 1'b1;
        repeat (4) @(posedge ref_ck);
        $sformat(name, "preset start: tracking at once (state %0d)", ctrl_state);
        `CHECK(ctrl_state == 2'd2 && inj_en && fall === 1'b0, name)

        // track's decisions, each way, twice
        decide(1'b1, "falling window");
        decide(1'b0, "rising window");
        decide(1'b1, "falling window again");
        settle();
        expect_read(CODES, 16'h0200, 16'h0200, "falling edge: CODES fall");
        expect_read(STATUS, 16'h0200, 16'h0200, "falling edge: STATUS fall");

        // code_ovr takes fall over with the other codes, without a glitch
        changes = fall_changes;
        apb_write(CTRL, RUN_CODE_OVR);
        settle();
        $sformat(name, "code_ovr: fall %b kept from track's 1, %0d change(s)", fall, fall_changes - changes);
        `CHECK(fall === 1'b1 && fall_changes == changes && ctrl_state == 2'd3, name)
        expect_read(CODES, 16'hF3FF, {band, 2'd0, 1'b1, fine}, "code_ovr: CODES reads the codes taken over");

        // the preset against track's fall, then back
        apb_write(CODES, {band, 2'd0, 1'b0, fine});
        settle();
        $sformat(name, "code_ovr: preset fall 0 reaches fall (%b) with track's fall at %b", fall, dut.track_fall);
        `CHECK(fall === 1'b0 && dut.track_fall === 1'b1 && fall_changes == changes + 1, name)
        expect_read(CODES, 16'hFFFF, {band, 2'd0, 1'b0, fine}, "code_ovr: CODES reads the preset 0");
        expect_read(STATUS, 16'h0200, 16'h0000, "code_ovr: STATUS fall 0");
        apb_write(CODES, {band, 2'd0, 1'b1, fine});
        settle();
        `CHECK(fall === 1'b1 && fall_changes == changes + 2, "code_ovr: preset fall 1 reaches fall")
        expect_read(CODES, 16'hFFFF, {band, 2'd0, 1'b1, fine}, "code_ovr: CODES reads the preset 1");

        // latch samples change nothing while the codes are overridden
        apb_write(CODES, {band, 2'd0, 1'b0, fine});
        settle();
        changes = fall_changes;
        sample(1'b1, 1'b0, 1'b1);
        sample(1'b1, 1'b1, 1'b0);
        repeat (6) @(posedge ref_ck);
        $sformat(name, "code_ovr: latch samples leave fall at the preset 0 (%b, %0d change(s))", fall,
                 fall_changes - changes);
        `CHECK(fall === 1'b0 && fall_changes == changes, name)

        // clearing code_ovr gives fall back to track, which held its 1
        sample(1'b0, 1'b0, 1'b0);
        apb_write(CTRL, RUN);
        wait (dut.reg_code_ovr === 1'b0);
        @(negedge ref_ck);
        #1;
        $sformat(name, "code_ovr cleared: fall %b follows track's %b again", fall, dut.track_fall);
        `CHECK(fall === 1'b1 && dut.track_fall === 1'b1, name)
        settle();
        expect_read(CODES, 16'h0200, 16'h0200, "code_ovr cleared: CODES reads track's fall");

        // every change on a falling edge
        $sformat(name, "fall changed %0d times, %0d on a rising ref_ck edge and %0d off a falling one (0, 0)",
                 fall_changes, on_rising, off_falling);
        `CHECK(fall_changes == 7 && on_rising == 0 && off_falling == 0, name)

        $display("DONE");
        $finish;
    end

endmodule
