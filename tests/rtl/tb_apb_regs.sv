// apb_regs with the watchdog beside it and a stand-in for the core: reset values, reads and writes
// of every field, the code override with its fall preset, the start pulse, lol write-1-to-clear and a stopped reference,
// at several pclk, ref_ck and div_ck ratios and phases.
// sources: rtl/apb_regs.sv rtl/watchdog.sv rtl/sync2.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_apb_regs;

    localparam real REF_PERIOD = 2500.0;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] CODES = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] COUNT = 3'd4;

    // APB
    logic        pclk = 1'b0;
    logic        presetn = 1'b1;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

    // reference and divider
    logic ref_ck = 1'b0;
    logic div_ck = 1'b0;
    logic rst_n = 1'b1;
    logic stopped;

    // core stand-in
    logic        core_lock = 1'b0;
    logic        core_lost = 1'b0;
    logic        core_err = 1'b0;
    logic        core_cal_done = 1'b0;
    logic        core_cal_end = 1'b0;
    logic        own_fall = 1'b0;
    logic [1:0]  core_state = '0;
    logic [3:0]  own_band = '0;
    logic [8:0]  own_fine = '0;
    logic [4:0]  own_dly = '0;
    logic [3:0]  own_up = '0;
    logic [3:0]  own_dn = '0;
    logic [10:0] core_count = '0;

    // control to the core
    logic        enable;
    logic [1:0]  nsel;
    logic        start;
    logic        inj_off;
    logic        duty_en;
    logic        code_ovr;
    logic [3:0]  ovr_band;
    logic [8:0]  ovr_fine;
    logic        ovr_fall;
    logic [4:0]  ovr_dly;
    logic [3:0]  ovr_up;
    logic [3:0]  ovr_dn;

    // the core uses the override codes while code_ovr is set
    logic [3:0] core_band;
    logic [8:0] core_fine;
    logic       core_fall;
    logic [4:0] core_dly;
    logic [3:0] core_up;
    logic [3:0] core_dn;

    assign core_band = code_ovr ? ovr_band : own_band;
    assign core_fine = code_ovr ? ovr_fine : own_fine;
    assign core_fall = code_ovr ? ovr_fall : own_fall;
    assign core_dly  = code_ovr ? ovr_dly : own_dly;
    assign core_up   = code_ovr ? ovr_up : own_up;
    assign core_dn   = code_ovr ? ovr_dn : own_dn;

    watchdog u_watchdog (
        .ref_ck (ref_ck),
        .div_ck (div_ck),
        .rst_n  (rst_n),
        .stopped(stopped)
    );

    apb_regs dut (
        .pclk         (pclk),
        .presetn      (presetn),
        .paddr        (paddr),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .stopped      (stopped),
        .ref_ck       (ref_ck),
        .rst_n        (rst_n),
        .core_lock    (core_lock),
        .core_lost    (core_lost),
        .core_err     (core_err),
        .core_cal_done(core_cal_done),
        .core_cal_end (core_cal_end),
        .core_fall    (core_fall),
        .core_state   (core_state),
        .core_band    (core_band),
        .core_fine    (core_fine),
        .core_dly     (core_dly),
        .core_up      (core_up),
        .core_dn      (core_dn),
        .core_count   (core_count),
        .enable       (enable),
        .nsel         (nsel),
        .start        (start),
        .inj_off      (inj_off),
        .duty_en      (duty_en),
        .code_ovr     (code_ovr),
        .ovr_band     (ovr_band),
        .ovr_fine     (ovr_fine),
        .ovr_fall     (ovr_fall),
        .ovr_dly      (ovr_dly),
        .ovr_up       (ovr_up),
        .ovr_dn       (ovr_dn)
    );

    // clocks
    // pclk runs throughout. ref_ck and div_ck start with a rising edge when their run flag is set
    // and stop low at the end of a cycle.
    real pclk_period = 10000.0;
    real div_period = REF_PERIOD;
    bit  ref_run = 1'b0;
    bit  div_run = 1'b0;

    always #(pclk_period / 2.0) pclk = !pclk;

    always begin
        wait (ref_run);
        while (ref_run) begin
            ref_ck = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_ck = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    always begin
        wait (div_run);
        while (div_run) begin
            div_ck = 1'b1;
            #(div_period / 2.0);
            div_ck = 1'b0;
            #(div_period / 2.0);
        end
    end

    // monitors
    int   ref_edges = 0;
    int   start_pulses = 0;
    int   start_wide = 0;
    logic start_last = 1'b0;

    always @(posedge ref_ck) begin
        ref_edges++;
        if (start === 1'b1)
            start_pulses++;
        if (start === 1'b1 && start_last === 1'b1)
            start_wide++;
        start_last = start;
    end

    // APB transfers
    `include "apb_master.svh"

    string prefix;
    string name;

    task automatic expect_read(input logic [2:0] address, input logic [15:0] expected,
                               input string what);
        logic [15:0] data;
        apb_read(address, data);
        $sformat(name, "%s: %s reads 0x%04h (0x%04h)", prefix, what, data, expected);
        `CHECK(data === expected, name)
    endtask

    // two full handshake rounds in either direction
    task automatic settle;
        repeat (12) @(posedge pclk);
        repeat (12) @(posedge ref_ck);
        repeat (12) @(posedge pclk);
    endtask

    task automatic set_status(input logic lock, input logic err, input logic cal_done,
                              input logic cal_end, input logic [1:0] state,
                              input logic [10:0] count);
        @(negedge ref_ck);
        core_lock = lock;
        core_err = err;
        core_cal_done = cal_done;
        core_cal_end = cal_end;
        core_state = state;
        core_count = count;
    endtask

    task automatic set_codes(input logic [3:0] band, input logic [8:0] fine, input logic [4:0] dly,
                             input logic [3:0] up, input logic [3:0] dn);
        @(negedge ref_ck);
        own_band = band;
        own_fine = fine;
        own_dly = dly;
        own_up = up;
        own_dn = dn;
    endtask

    task automatic lost_pulse;
        @(negedge ref_ck);
        core_lost = 1'b1;
        @(negedge ref_ck);
        core_lost = 1'b0;
    endtask

    task automatic expect_control(input logic [6:0] fields, input string what);
        logic [6:0] seen;
        seen = {code_ovr, duty_en, inj_off, start, nsel, enable};
        $sformat(name, "%s: %s, ref_ck control {code_ovr, duty_en, inj_off, start, nsel, enable} = %b (%b)",
                 prefix, what, seen, fields);
        `CHECK(seen === fields, name)
    endtask

    task automatic expect_override(input logic [3:0] band, input logic [8:0] fine, input logic fall,
                                   input logic [4:0] dly, input logic [3:0] up,
                                   input logic [3:0] dn, input string what);
        $sformat(name, "%s: %s, ref_ck override band %h fine %h fall %b dly %h up %h dn %h (%h %h %b %h %h %h)",
                 prefix, what, ovr_band, ovr_fine, ovr_fall, ovr_dly, ovr_up, ovr_dn, band, fine, fall, dly, up,
                 dn);
        `CHECK({ovr_band, ovr_fine, ovr_fall, ovr_dly, ovr_up, ovr_dn} === {band, fine, fall, dly, up, dn}, name)
    endtask

    task automatic expect_known(input string what);
        logic [52:0] outputs;
        outputs = {prdata, stopped, enable, nsel, start, inj_off, duty_en, code_ovr, ovr_band,
                   ovr_fine, ovr_fall, ovr_dly, ovr_up, ovr_dn};
        $sformat(name, "%s: %s, no unknown output", prefix, what);
        `CHECK(^outputs !== 1'bx, name)
    endtask

    // one pass of every case at one set of clocks
    task automatic run_config(input string label, input real pclk_p, input real div_p,
                              input real ref_phase, input real div_phase);
        logic [15:0] data;
        real         stop_time;
        real         elapsed;
        int          edges_at_stop;
        int          pulses;

        prefix = label;

        // reset with ref_ck and div_ck stopped
        ref_run = 1'b0;
        div_run = 1'b0;
        #(4.0 * REF_PERIOD + 4.0 * div_period);
        pclk_period = pclk_p;
        div_period = div_p;
        presetn = 1'b0;
        rst_n = 1'b0;
        core_lock = 1'b0;
        core_lost = 1'b0;
        core_err = 1'b0;
        core_cal_done = 1'b0;
        core_cal_end = 1'b0;
        core_state = '0;
        core_count = '0;
        {own_band, own_fine, own_fall, own_dly, own_up, own_dn} = '0;
        #(3.0 * pclk_p);
        expect_known("during reset");
        expect_control(7'b0100101, "during reset");
        expect_override(4'h0, 9'h000, 1'b0, 5'h00, 4'h0, 4'h0, "during reset");
        @(negedge pclk);
        presetn = 1'b1;
        #(0.37 * pclk_p);
        rst_n = 1'b1;
        expect_known("after reset");
        expect_read(CTRL, 16'h0025, "reset, CTRL");
        expect_read(STATUS, 16'h0000, "reset, STATUS");
        expect_read(CODES, 16'h0000, "reset, CODES");
        expect_read(TRIM, 16'h0000, "reset, TRIM");
        expect_read(COUNT, 16'h0000, "reset, COUNT");
        for (int address = 5; address < 8; address++) begin
            $sformat(name, "reset, address %0d", address);
            expect_read(3'(address), 16'h0000, name);
        end
        expect_control(7'b0100101, "after reset");
        start_pulses = 0;
        start_wide = 0;

        // start the reference and the divider
        #(ref_phase);
        ref_run = 1'b1;
        #(div_phase);
        div_run = 1'b1;
        settle();
        expect_known("clocks running");
        expect_read(STATUS, 16'h0000, "clocks running, STATUS");
        expect_control(7'b0100101, "clocks running");

        // status readback, then every bit inverted
        set_status(1'b1, 1'b1, 1'b1, 1'b1, 2'd2, 11'h4C3);
        own_fall = 1'b1;
        set_codes(4'hA, 9'h1A5, 5'h13, 4'h6, 4'h9);
        settle();
        expect_read(STATUS, 16'h032D, "status set 1, STATUS");
        expect_read(CODES, 16'hA3A5, "status set 1, CODES");
        expect_read(TRIM, 16'h9613, "status set 1, TRIM");
        expect_read(COUNT, 16'h04C3, "status set 1, COUNT");
        set_status(1'b0, 1'b0, 1'b0, 1'b0, 2'd1, 11'h33C);
        own_fall = 1'b0;
        set_codes(4'h5, 9'h05A, 5'h0C, 4'h9, 4'h6);
        settle();
        expect_read(STATUS, 16'h0010, "status set 2, STATUS");
        expect_read(CODES, 16'h505A, "status set 2, CODES");
        expect_read(TRIM, 16'h690C, "status set 2, TRIM");
        expect_read(COUNT, 16'h033C, "status set 2, COUNT");

        // CTRL
        apb_write(CTRL, 16'h0000);
        expect_read(CTRL, 16'h0000, "CTRL 0x0000");
        settle();
        expect_control(7'b0000000, "CTRL 0x0000");
        apb_write(CTRL, 16'hFFD3);
        expect_read(CTRL, 16'h0053, "CTRL 0xFFD3");
        settle();
        expect_control(7'b1010011, "CTRL 0xFFD3");
        expect_override(4'h5, 9'h05A, 1'b0, 5'h0C, 4'h9, 4'h6, "code_ovr set copies the codes in use");
        apb_write(CTRL, 16'h0020);
        expect_read(CTRL, 16'h0020, "CTRL 0x0020");
        settle();
        expect_control(7'b0100000, "CTRL 0x0020");
        apb_write(CTRL, 16'h0003);
        apb_write(CTRL, 16'h0007);
        expect_read(CTRL, 16'h0003, "nsel 3 ignored, CTRL");
        settle();
        expect_control(7'b0000011, "nsel 3 ignored");
        apb_write(CTRL, 16'h0025);
        settle();
        expect_control(7'b0100101, "CTRL back to 0x0025");

        // code override
        // The core sits on a falling edge here, so the copy and the writes carry fall both ways.
        set_codes(4'hA, 9'h1A5, 5'h13, 4'h6, 4'h9);
        own_fall = 1'b1;
        apb_write(CODES, 16'h3077);
        apb_write(TRIM, 16'h1F1F);
        settle();
        expect_read(CODES, 16'hA3A5, "CODES write without code_ovr ignored, CODES");
        expect_read(TRIM, 16'h9613, "TRIM write without code_ovr ignored, TRIM");
        expect_override(4'h5, 9'h05A, 1'b0, 5'h0C, 4'h9, 4'h6, "writes without code_ovr ignored");
        apb_write(CODES, 16'h0200);
        settle();
        expect_override(4'h5, 9'h05A, 1'b0, 5'h0C, 4'h9, 4'h6, "CODES fall without code_ovr ignored");

        apb_write(CTRL, 16'h0065);
        settle();
        expect_override(4'hA, 9'h1A5, 1'b1, 5'h13, 4'h6, 4'h9, "code_ovr set copies the codes in use");
        expect_read(CODES, 16'hA3A5, "code_ovr set, CODES");
        expect_read(TRIM, 16'h9613, "code_ovr set, TRIM");

        apb_write(CODES, 16'hCEF3);
        apb_write(TRIM, 16'h5AFB);
        settle();
        expect_override(4'hC, 9'h0F3, 1'b1, 5'h1B, 4'hA, 4'h5, "CODES 0xCEF3 and TRIM 0x5AFB with code_ovr");
        expect_read(CODES, 16'hC2F3, "CODES 0xCEF3 with code_ovr, CODES");
        expect_read(TRIM, 16'h5A1B, "TRIM 0x5AFB with code_ovr, TRIM");

        apb_write(CODES, 16'h310C);
        apb_write(TRIM, 16'hA504);
        settle();
        expect_override(4'h3, 9'h10C, 1'b0, 5'h04, 4'h5, 4'hA, "CODES 0x310C and TRIM 0xA504 with code_ovr");
        expect_read(CODES, 16'h310C, "CODES 0x310C with code_ovr, CODES");
        expect_read(TRIM, 16'hA504, "TRIM 0xA504 with code_ovr, TRIM");

        // fall alone, and back
        apb_write(CODES, 16'h330C);
        settle();
        expect_override(4'h3, 9'h10C, 1'b1, 5'h04, 4'h5, 4'hA, "CODES fall set with code_ovr");
        expect_read(CODES, 16'h330C, "CODES fall set with code_ovr, CODES");
        expect_read(STATUS, 16'h0210, "CODES fall set with code_ovr, STATUS");
        apb_write(CODES, 16'h310C);
        settle();
        expect_override(4'h3, 9'h10C, 1'b0, 5'h04, 4'h5, 4'hA, "CODES fall cleared with code_ovr");
        expect_read(CODES, 16'h310C, "CODES fall cleared with code_ovr, CODES");
        expect_read(STATUS, 16'h0010, "CODES fall cleared with code_ovr, STATUS");

        // A CTRL write straight after a CODES write, before the new codes can have come back
        // through the core, must not copy the old codes over them.
        apb_write(CODES, 16'h4323);
        apb_write(CTRL, 16'h0065);
        settle();
        expect_override(4'h4, 9'h123, 1'b1, 5'h04, 4'h5, 4'hA, "CTRL rewritten with code_ovr already set");
        apb_write(CODES, 16'h310C);
        settle();

        apb_write(CTRL, 16'h0025);
        apb_write(CODES, 16'h7777);
        apb_write(TRIM, 16'h7777);
        settle();
        expect_override(4'h3, 9'h10C, 1'b0, 5'h04, 4'h5, 4'hA, "writes after code_ovr cleared ignored");
        expect_read(CODES, 16'hA3A5, "code_ovr cleared, CODES");
        expect_read(TRIM, 16'h9613, "code_ovr cleared, TRIM");
        expect_control(7'b0100101, "code_ovr cleared");
        @(negedge ref_ck);
        own_fall = 1'b0;
        settle();
        expect_read(CODES, 16'hA1A5, "rising edge again, CODES");

        // start
        $sformat(name, "%s: no start pulse before the first start write (%0d)", prefix, start_pulses);
        `CHECK(start_pulses == 0, name)
        apb_write(CTRL, 16'h002D);
        settle();
        expect_read(CTRL, 16'h0025, "start self-clears, CTRL");
        $sformat(name, "%s: start write gives %0d ref_ck pulse(s), %0d wider than a cycle (1, 0)",
                 prefix, start_pulses, start_wide);
        `CHECK(start_pulses == 1 && start_wide == 0, name)
        expect_control(7'b0100101, "after start");
        apb_write(CTRL, 16'h0025);
        settle();
        $sformat(name, "%s: CTRL write without start gives no pulse (%0d in all)", prefix, start_pulses);
        `CHECK(start_pulses == 1, name)

        // lol
        expect_read(STATUS, 16'h0010, "before loss of lock, STATUS");
        lost_pulse();
        settle();
        expect_read(STATUS, 16'h0012, "loss of lock, STATUS");
        apb_write(STATUS, 16'h0000);
        expect_read(STATUS, 16'h0012, "STATUS 0x0000 written, lol kept");
        apb_write(STATUS, 16'hFFFD);
        expect_read(STATUS, 16'h0012, "STATUS 0xFFFD written, lol and read-only bits kept");
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h0010, "STATUS 0x0002 written, lol cleared");
        lost_pulse();
        settle();
        expect_read(STATUS, 16'h0012, "second loss of lock, STATUS");
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h0010, "second clear, STATUS");

        // stopped reference in lock
        set_status(1'b1, 1'b0, 1'b1, 1'b0, 2'd2, 11'd128);
        settle();
        expect_read(STATUS, 16'h0029, "locked, STATUS");
        @(posedge ref_ck);
        ref_run = 1'b0;
        stop_time = $realtime;
        #1;
        edges_at_stop = ref_edges;
        elapsed = 0.0;
        data = 16'h0029;
        while (data[1:0] != 2'b10 && elapsed < 2.0e6) begin
            apb_read(STATUS, data);
            elapsed = $realtime - stop_time;
        end
        $sformat(name, "%s: reference stopped, STATUS 0x%04h (lock 0, lol 1) after %.0f ns (2 us at most)",
                 prefix, data, elapsed / 1000.0);
        `CHECK(data === 16'h002A && elapsed <= 2.0e6, name)
        $sformat(name, "%s: reference stopped, no ref_ck edge since the stop (%0d)", prefix,
                 ref_edges - edges_at_stop);
        `CHECK(ref_edges == edges_at_stop, name)
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h002A, "reference stopped, lol clear refused");
        pulses = start_pulses;
        apb_write(CTRL, 16'h002D);
        repeat (20) @(posedge pclk);
        expect_read(CTRL, 16'h002D, "reference stopped, start pending");
        $sformat(name, "%s: reference stopped, still no ref_ck edge (%0d)", prefix,
                 ref_edges - edges_at_stop);
        `CHECK(ref_edges == edges_at_stop, name)

        // the reference returns
        #(0.29 * REF_PERIOD);
        ref_run = 1'b1;
        settle();
        expect_read(STATUS, 16'h002B, "reference back, lock returns and lol stays");
        expect_read(CTRL, 16'h0025, "reference back, start delivered");
        $sformat(name, "%s: reference back, one start pulse (%0d)", prefix, start_pulses - pulses);
        `CHECK(start_pulses - pulses == 1 && start_wide == 0, name)
        apb_write(STATUS, 16'h0002);
        expect_read(STATUS, 16'h0029, "reference back, lol cleared");
        settle();
        expect_read(STATUS, 16'h0029, "reference back, lol stays clear");
        expect_known("end");
        $sformat(name, "%s: two start writes, %0d start pulses in all", prefix, start_pulses);
        `CHECK(start_pulses == 2, name)
    endtask

    initial begin
        #1000;
        run_config("pclk 100 MHz, div_ck N = 16", 10000.0, REF_PERIOD, 1100.0, 900.0);
        run_config("pclk 141 MHz, div_ck N = 15", 7100.0, REF_PERIOD * 16.0 / 15.0, 300.0, 1500.0);
        run_config("pclk 526 MHz, div_ck N = 14", 1900.0, REF_PERIOD * 16.0 / 14.0, 2100.0, 200.0);
        run_config("pclk 30 MHz, div_ck N = 16", 33300.0, REF_PERIOD, 17000.0, 1700.0);
        $display("DONE");
        $finish;
    end

endmodule
