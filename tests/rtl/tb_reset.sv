// Reset test: every output bit of tumiclk_ctrl and of both cosim wrappers is known after reset, and
// the override starts drive their codes from time zero.
// sources: rtl/tumiclk_cosim.sv rtl/tumiclk_duty_cosim.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_reset;

    logic ref_ck = 1'b0;
    logic rst_n = 1'b1;
    logic div_ck = 1'b0;
    logic [2:0] bb = 3'b000;

    always #1250 ref_ck = !ref_ck;
    always #1187.3 div_ck = !div_ck;
    always @(posedge ref_ck) bb <= #10 bb + 3'd3;

    // a duty decision that keeps changing, and an APB master reading every address in turn
    logic        dec = 1'b0;
    logic        pclk = 1'b0;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;

    always @(posedge ref_ck) dec <= #30 bb[0] ^ bb[2];
    always #1730 pclk = !pclk;

    // Outputs packed as {cen, fine, inj_en, dly, lock, lol, err} and status as {frac, cal_done,
    // cal_end, lost, ctrl_state, band, count}, for a search start, an acquisition start from override codes, a locked start and a
    // locked start with the code held.
    wire [32:0] out_search;
    wire [32:0] out_override;
    wire [32:0] out_locked;
    wire [32:0] out_held;
    wire [23:0] status_search;
    wire [23:0] status_override;
    wire [23:0] status_locked;
    wire [23:0] status_held;

    // the rest as {fall, prdata, nsel, chop, up, dn, duty_done, duty_err}
    wire [29:0] extra_search;
    wire [29:0] extra_override;
    wire [29:0] extra_locked;
    wire [29:0] extra_held;

    tumiclk_ctrl search_start (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb[0]),
        .bb1       (bb[1]),
        .bb2       (bb[2]),
        .dec       (dec),
        .pclk      (pclk),
        .presetn   (rst_n),
        .paddr     (paddr),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (1'b0),
        .pwdata    (16'hFFFF),
        .prdata    (extra_search[28:13]),
        .nsel      (extra_search[12:11]),
        .chop      (extra_search[10]),
        .up        (extra_search[9:6]),
        .dn        (extra_search[5:2]),
        .duty_done (extra_search[1]),
        .duty_err  (extra_search[0]),
        .ovr_en    (1'b0),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b1),
        .ovr_band  (4'd9),
        .ovr_fine  (9'd300),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd21),
        .ovr_fall  (1'b0),
        .cen       (out_search[32:18]),
        .fine      (out_search[17:9]),
        .frac      (status_search[23:20]),
        .inj_en    (out_search[8]),
        .fall      (extra_search[29]),
        .dly       (out_search[7:3]),
        .lock      (out_search[2]),
        .lol       (out_search[1]),
        .err       (out_search[0]),
        .cal_done  (status_search[19]),
        .cal_end   (status_search[18]),
        .lost      (status_search[17]),
        .ctrl_state(status_search[16:15]),
        .band      (status_search[14:11]),
        .count     (status_search[10:0])
    );

    tumiclk_ctrl override_start (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb[0]),
        .bb1       (bb[1]),
        .bb2       (bb[2]),
        .dec       (dec),
        .pclk      (pclk),
        .presetn   (rst_n),
        .paddr     (paddr),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (1'b0),
        .pwdata    (16'hFFFF),
        .prdata    (extra_override[28:13]),
        .nsel      (extra_override[12:11]),
        .chop      (extra_override[10]),
        .up        (extra_override[9:6]),
        .dn        (extra_override[5:2]),
        .duty_done (extra_override[1]),
        .duty_err  (extra_override[0]),
        .ovr_en    (1'b1),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd9),
        .ovr_fine  (9'd300),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd16),
        .ovr_fall  (1'b0),
        .cen       (out_override[32:18]),
        .fine      (out_override[17:9]),
        .frac      (status_override[23:20]),
        .inj_en    (out_override[8]),
        .fall      (extra_override[29]),
        .dly       (out_override[7:3]),
        .lock      (out_override[2]),
        .lol       (out_override[1]),
        .err       (out_override[0]),
        .cal_done  (status_override[19]),
        .cal_end   (status_override[18]),
        .lost      (status_override[17]),
        .ctrl_state(status_override[16:15]),
        .band      (status_override[14:11]),
        .count     (status_override[10:0])
    );

    tumiclk_ctrl locked_start (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb[0]),
        .bb1       (bb[1]),
        .bb2       (bb[2]),
        .dec       (dec),
        .pclk      (pclk),
        .presetn   (rst_n),
        .paddr     (paddr),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (1'b0),
        .pwdata    (16'hFFFF),
        .prdata    (extra_locked[28:13]),
        .nsel      (extra_locked[12:11]),
        .chop      (extra_locked[10]),
        .up        (extra_locked[9:6]),
        .dn        (extra_locked[5:2]),
        .duty_done (extra_locked[1]),
        .duty_err  (extra_locked[0]),
        .ovr_en    (1'b1),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd9),
        .ovr_fine  (9'd300),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd21),
        .ovr_fall  (1'b0),
        .cen       (out_locked[32:18]),
        .fine      (out_locked[17:9]),
        .frac      (status_locked[23:20]),
        .inj_en    (out_locked[8]),
        .fall      (extra_locked[29]),
        .dly       (out_locked[7:3]),
        .lock      (out_locked[2]),
        .lol       (out_locked[1]),
        .err       (out_locked[0]),
        .cal_done  (status_locked[19]),
        .cal_end   (status_locked[18]),
        .lost      (status_locked[17]),
        .ctrl_state(status_locked[16:15]),
        .band      (status_locked[14:11]),
        .count     (status_locked[10:0])
    );

    tumiclk_ctrl held_start (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb[0]),
        .bb1       (bb[1]),
        .bb2       (bb[2]),
        .dec       (dec),
        .pclk      (pclk),
        .presetn   (rst_n),
        .paddr     (paddr),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (1'b0),
        .pwdata    (16'hFFFF),
        .prdata    (extra_held[28:13]),
        .nsel      (extra_held[12:11]),
        .chop      (extra_held[10]),
        .up        (extra_held[9:6]),
        .dn        (extra_held[5:2]),
        .duty_done (extra_held[1]),
        .duty_err  (extra_held[0]),
        .ovr_en    (1'b1),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b1),
        .ovr_band  (4'd9),
        .ovr_fine  (9'd300),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd21),
        .ovr_fall  (1'b0),
        .cen       (out_held[32:18]),
        .fine      (out_held[17:9]),
        .frac      (status_held[23:20]),
        .inj_en    (out_held[8]),
        .fall      (extra_held[29]),
        .dly       (out_held[7:3]),
        .lock      (out_held[2]),
        .lol       (out_held[1]),
        .err       (out_held[0]),
        .cal_done  (status_held[19]),
        .cal_end   (status_held[18]),
        .lost      (status_held[17]),
        .ctrl_state(status_held[16:15]),
        .band      (status_held[14:11]),
        .count     (status_held[10:0])
    );

    // the wrappers, with rst_n held high from time zero
    logic [31:0] dout;
    logic [31:0] dout_locked;

    tumiclk_cosim #(.OVR_EN(1'b1), .OVR_BAND(4'd9), .OVR_FINE(9'd300)) wrapper (
        .din ({ref_ck, 1'b1, div_ck, bb, 2'b10}),
        .dout(dout)
    );

    tumiclk_cosim #(.OVR_EN(1'b1), .OVR_LOCKED(1'b1), .OVR_BAND(4'd9), .OVR_FINE(9'd300),
                    .OVR_FRAC(4'd5), .OVR_DLY(5'd21)) wrapper_locked (
        .din ({ref_ck, 1'b1, div_ck, bb, 2'b10}),
        .dout(dout_locked)
    );

    logic [10:0] duty_dout;

    tumiclk_duty_cosim duty_wrapper (
        .din ({ref_ck, 1'b1, dec}),
        .dout(duty_dout)
    );

    // every output bit of each start, flagged when unknown
    wire [86:0]  all_search   = {out_search, status_search, extra_search};
    wire [86:0]  all_override = {out_override, status_override, extra_override};
    wire [173:0] all_locked   = {out_locked, status_locked, extra_locked, out_held, status_held, extra_held};
    wire [74:0]  all_wrapper  = {dout, dout_locked, duty_dout};

    int bad_search = 0;
    int bad_override = 0;
    int bad_locked = 0;
    int bad_wrapper = 0;
    bit running = 1'b0;

    always @(negedge ref_ck or negedge div_ck)
        if (running) begin
            bad_search += $isunknown(all_search);
            bad_override += $isunknown(all_override);
            bad_locked += $isunknown(all_locked);
            bad_wrapper += $isunknown(all_wrapper);
        end

    // APB reads of every address, prdata taken at the end of the access phase
    int reads = 0;
    int bad_reads = 0;

    always begin
        @(posedge pclk);
        #1;
        psel = 1'b1;
        penable = 1'b0;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        if (running) begin
            reads++;
            bad_reads += $isunknown({extra_search[28:13], extra_override[28:13], extra_locked[28:13],
                                     extra_held[28:13]});
        end
        #1;
        psel = 1'b0;
        penable = 1'b0;
        paddr = paddr + 3'd1;
    end

    // the locked start until the first bad count, and the held code over the same cycles
    int locked_cycles = 0;
    int locked_lost = 0;
    int held_moves = 0;

    always @(negedge ref_ck)
        if (running) begin
            if (out_locked[2] && out_locked[8] && out_locked[7:3] == 5'd21 && out_locked[32:18] == 15'h01ff)
                locked_cycles++;
            else if (locked_lost == 0)
                locked_lost = locked_cycles + 1;
            held_moves += (out_held[17:9] != 9'd300 || status_held[23:20] != 4'd0);
        end

    initial begin
        #1 rst_n = 1'b0;
        #1;
        `CHECK(!$isunknown(all_search), "search start: outputs known during reset")
        `CHECK(!$isunknown(all_override), "override start: outputs known during reset")
        `CHECK(!$isunknown(all_locked), "locked start: outputs known during reset")
        `CHECK(!$isunknown(all_wrapper), "wrapper: outputs known from time zero without a reset edge")
        `CHECK(out_override == {15'h01ff, 9'd300, 1'b1, 5'd16, 3'b000}, "override codes out during reset")
        `CHECK(out_search == {15'h0000, 9'd256, 1'b0, 5'd16, 3'b000}, "search start: band 0, mid-scale, injection off in reset")
        `CHECK(out_locked == {15'h01ff, 9'd300, 1'b1, 5'd21, 3'b100} && out_held == out_locked,
               "locked start: codes, dly, injection and lock out during reset")
        `CHECK(dout == {15'h01ff, 9'd300, 1'b1, 1'b0, 5'd16, 1'b0}, "wrapper: override codes and a rising edge from time zero")
        `CHECK(dout_locked == {15'h01ff, 9'd300, 1'b1, 1'b0, 5'd21, 1'b1},
               "wrapper: locked override codes, dly and lock from time zero")
        `CHECK(duty_dout == 11'd0, "duty wrapper: chop, trim, done and range_err low from time zero")
        `CHECK(extra_search == {1'b0, 16'h0000, 2'd2, 1'b0, 4'd0, 4'd0, 2'b00} && extra_override == extra_search &&
               extra_locked == extra_search && extra_held == extra_search,
               "every start: a rising edge, prdata 0, nsel 2 (divide by 16), chop low, duty trim 0 and not done in reset")
        #5000 rst_n = 1'b1;
        @(negedge ref_ck);
        `CHECK(out_locked == {15'h01ff, 9'd300, 1'b1, 5'd21, 3'b100} && status_locked[23:18] == {4'd5, 2'b10} && status_locked[14:11] == 4'd9,
               "locked start: lock, injection, dly 21, codes and fraction 5 from the first cycle")
        `CHECK(out_held == {15'h01ff, 9'd300, 1'b1, 5'd21, 3'b100} && status_held[23:18] == {4'd0, 2'b10},
               "held start: lock, injection and dly 21, code 300 without a fraction")
        `CHECK(status_override[19] && !status_search[19], "override starts count calibration as done")
        `CHECK(status_search[16:15] == 2'd1 && status_search[14:11] == 4'd0 && status_locked[16:15] == 2'd2,
               "state reads search for the search start and track for the locked start")
        running = 1'b1;
        repeat (4000) @(posedge ref_ck);
        running = 1'b0;
        `CHECK(bad_search == 0, "search start: no unknown output bit over 4000 cycles")
        `CHECK(bad_override == 0, "override start: no unknown output bit over 4000 cycles")
        `CHECK(bad_locked == 0, "locked starts: no unknown output bit over 4000 cycles")
        `CHECK(bad_wrapper == 0, "wrappers: no unknown output bit over 4000 cycles")
        $display("%0d APB reads", reads);
        `CHECK(reads > 900 && bad_reads == 0, "every start: APB reads of every address return known data")

        // The divider here runs 5% fast, so the first two-window count, 130 cycles after reset,
        // must take the locked start out of lock.
        $display("locked start: lock held for %0d cycles", locked_lost - 1);
        `CHECK(locked_lost > 120 && locked_lost < 140 && out_locked[1] && !out_locked[2],
               "locked start: lock falls at the first bad count and sets lol")
        `CHECK(held_moves == 0, "held start: code stays at 300 over 4000 cycles")
        $display("DONE");
        $finish;
    end

endmodule
