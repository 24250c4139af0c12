// watchdog: timeout after a stopped reference, no flag from a running reference at any ratio and
// phase, hold after the reference returns, a short return and asynchronous reset.
// sources: rtl/watchdog.sv rtl/sync2.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_watchdog;

    localparam real REF_PERIOD = 2500.0;

    logic ref_ck = 1'b0;
    logic div_ck = 1'b0;
    logic rst_n = 1'b1;
    logic stopped;
    logic stopped_ref;

    watchdog dut (
        .ref_ck (ref_ck),
        .div_ck (div_ck),
        .rst_n  (rst_n),
        .stopped(stopped)
    );

    // the flag as the reference domain sees it
    sync2 ref_sync (
        .ck   (ref_ck),
        .rst_n(rst_n),
        .d    (stopped),
        .q    (stopped_ref)
    );

    // clocks
    // A clock starts with a rising edge at the moment its run flag is set and stops at the end of
    // a cycle, low, or high when the reference is parked high.
    real div_period = REF_PERIOD;
    bit  ref_run = 1'b0;
    bit  div_run = 1'b0;
    bit  park_high = 1'b0;

    always begin
        wait (ref_run);
        if (ref_ck) begin
            ref_ck = 1'b0;
            #(REF_PERIOD / 2.0);
        end
        while (ref_run) begin
            ref_ck = 1'b1;
            #(REF_PERIOD / 2.0);
            if (ref_run || !park_high)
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
    int ref_edges = 0;
    int div_since_ref = 0;
    int count_at_rise = -1;
    int rises = 0;
    int falls = 0;
    int held = 0;
    int ref_seen_high = 0;

    always @(posedge ref_ck) begin
        ref_edges++;
        div_since_ref = 0;
        if (stopped)
            held++;
        if (stopped_ref)
            ref_seen_high++;
    end

    always @(posedge div_ck)
        div_since_ref++;

    always @(posedge stopped) begin
        rises++;
        count_at_rise = div_since_ref;
    end

    always @(negedge stopped)
        if (rst_n)
            falls++;

    task automatic clear_monitors;
        rises = 0;
        falls = 0;
        held = 0;
        ref_seen_high = 0;
        count_at_rise = -1;
    endtask

    // Stops both clocks, resets, and starts div_ck first and ref_ck `phase` later.
    task automatic begin_case(input real period, input real phase);
        ref_run = 1'b0;
        div_run = 1'b0;
        #(4.0 * REF_PERIOD + 2.0 * div_period);
        park_high = 1'b0;
        ref_ck = 1'b0;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #1000;
        div_period = period;
        clear_monitors();
        div_run = 1'b1;
        #(phase);
        ref_run = 1'b1;
    endtask

    task automatic ref_cycles(input int count);
        repeat (count) @(posedge ref_ck);
    endtask

    task automatic div_cycles(input int count);
        repeat (count) @(posedge div_ck);
    endtask

    // Stops the reference after its next rising edge.
    task automatic stop_ref(input bit high);
        @(posedge ref_ck);
        park_high = high;
        ref_run = 1'b0;
    endtask

    string name;

    // div_ck periods: the ring over 16 at N = 14, 15 and 16 in lock, then free-running rings during
    // the band search (slow corner band 0, exactly half the reference, typical band 0, fast corner
    // top band at N = 14)
    real ratio_period[7] = '{REF_PERIOD * 16.0 / 14.0, REF_PERIOD * 16.0 / 15.0, REF_PERIOD,
                             5212.0, 5000.0, 3874.0, 1085.0};
    string ratio_name[7] = '{"N = 14", "N = 15", "N = 16", "ring 3.07 GHz", "half reference",
                             "ring 4.13 GHz", "ring 12.9 GHz / 14"};

    initial begin
        // reset
        #100;
        rst_n = 1'b0;
        #100;
        `CHECK(stopped === 1'b0, "reset: stopped low and known during reset")
        rst_n = 1'b1;
        div_run = 1'b1;
        div_cycles(40);
        `CHECK(stopped === 1'b1, "reset: stopped rises with div_ck running and no reference")
        div_run = 1'b0;
        #10000;
        rst_n = 1'b0;
        #1;
        `CHECK(stopped === 1'b0, "reset: stopped clears at once on rst_n with no clock")
        rst_n = 1'b1;

        // running reference
        for (int r = 0; r < 7; r++) begin
            for (int p = 0; p < 8; p++) begin
                begin_case(ratio_period[r], REF_PERIOD * p / 8.0);
                ref_cycles(1000);
                $sformat(name, "running: %s, phase %0d/8, stopped stays low (%0d rises)",
                         ratio_name[r], p, rises);
                `CHECK(rises == 0 && stopped === 1'b0, name)
            end
        end

        // stop in lock
        for (int r = 0; r < 3; r++) begin
            for (int p = 0; p < 8; p++) begin
                begin_case(ratio_period[r], REF_PERIOD * p / 8.0 + 1.0);
                ref_cycles(200);
                stop_ref(p % 2 == 1);
                div_cycles(40);
                $sformat(name, "stop: %s, phase %0d/8, %s, flag after %0d div_ck cycles (16 to 20)",
                         ratio_name[r], p, (p % 2 == 1) ? "parked high" : "parked low",
                         count_at_rise);
                `CHECK(rises == 1 && stopped === 1'b1 && count_at_rise >= 16 && count_at_rise <= 20,
                       name)
            end
        end

        // coincident edges at N = 16 give either count
        begin_case(REF_PERIOD, 0.0);
        ref_cycles(200);
        stop_ref(1'b0);
        div_cycles(40);
        $sformat(name, "stop: N = 16, coincident edges, flag after %0d div_ck cycles (16 to 20)",
                 count_at_rise);
        `CHECK(rises == 1 && count_at_rise >= 16 && count_at_rise <= 20, name)

        // return of the reference
        for (int r = 0; r < 7; r++) begin
            for (int p = 0; p < 4; p++) begin
                begin_case(ratio_period[r], 300.0);
                ref_cycles(100);
                stop_ref(p % 2 == 1);
                div_cycles(60);
                held = 0;
                ref_seen_high = 0;
                #(REF_PERIOD * p / 4.0 + 77.0);
                ref_run = 1'b1;
                ref_cycles(20);
                $sformat(name, "return: %s, phase %0d/4, flag held %0d ref_ck cycles (4 or more), falls",
                         ratio_name[r], p, held);
                `CHECK(held >= 4 && falls == 1 && stopped === 1'b0, name)
                $sformat(name, "return: %s, phase %0d/4, ref_ck synchroniser saw the flag %0d times",
                         ratio_name[r], p, ref_seen_high);
                `CHECK(ref_seen_high >= 2, name)
                ref_cycles(500);
                $sformat(name, "return: %s, phase %0d/4, stays low afterwards", ratio_name[r], p);
                `CHECK(falls == 1 && rises == 1 && stopped === 1'b0 && stopped_ref === 1'b0, name)
            end
        end

        // short return
        begin_case(REF_PERIOD, 900.0);
        ref_cycles(100);
        stop_ref(1'b0);
        div_cycles(60);
        ref_run = 1'b1;
        ref_cycles(2);
        ref_run = 1'b0;
        div_cycles(60);
        `CHECK(falls == 0 && stopped === 1'b1, "short return: two edges leave the flag high")
        ref_run = 1'b1;
        ref_cycles(3);
        ref_run = 1'b0;
        div_cycles(60);
        `CHECK(falls == 0 && stopped === 1'b1,
               "short return: three more edges after a second timeout leave the flag high")
        ref_run = 1'b1;
        ref_cycles(20);
        `CHECK(falls == 1 && stopped === 1'b0, "short return: flag falls once the reference stays")

        // reset while stopped
        begin_case(REF_PERIOD, 500.0);
        ref_cycles(50);
        stop_ref(1'b0);
        div_cycles(40);
        div_run = 1'b0;
        #10000;
        `CHECK(stopped === 1'b1, "reset while stopped: flag high before reset")
        rst_n = 1'b0;
        #1;
        `CHECK(stopped === 1'b0, "reset while stopped: flag clears at once")
        rst_n = 1'b1;

        $display("DONE");
        $finish;
    end

endmodule
