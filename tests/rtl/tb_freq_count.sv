// freq_count: window and sum against divider clocks of known frequency and phase.
// sources: rtl/freq_count.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_freq_count;

    localparam real T_REF = 2500.0;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_ck = 1'b0;
    logic        restart = 1'b0;
    logic [10:0] sum;
    logic        done;

    freq_count #(.WIDTH(10)) dut (
        .ref_ck (ref_ck),
        .rst_n  (rst_n),
        .div_ck (div_ck),
        .restart(restart),
        .sum    (sum),
        .done   (done)
    );

    always #(T_REF / 2) ref_ck = !ref_ck;

    // divider clock: period and phase set per case, one-off shift for the misread case
    real    div_period = T_REF;
    real    div_phase = 0.0;
    real     div_shift = 0.0;
    longint  div_edges = 0;
    bit      div_run = 1'b0;
    realtime div_last = 0;

    initial begin
        real shift;
        wait (div_run);
        #(div_phase);
        forever begin
            div_ck = 1'b1;
            div_edges++;
            div_last = $realtime;
            #(div_period / 2);
            div_ck = 1'b0;
            shift = div_shift;
            div_shift = 0.0;
            #(div_period / 2 + shift);
        end
    end

    // window and sum log
    int windows[$];
    int sums[$];

    always @(posedge ref_ck)
        if (dut.cycle == 6'd63 && rst_n && !restart)
            #1 windows.push_back(int'(dut.window));

    always @(posedge ref_ck)
        if (done)
            sums.push_back(int'(sum));

    // move the divider edges to a given delay after the reference rising edge
    task automatic set_phase(input real delay);
        real offset;
        @(negedge ref_ck);
        offset = (div_last + div_period - T_REF / 2) / T_REF;
        offset = (offset - $floor(offset)) * T_REF;
        div_shift = delay - offset;
        if (div_shift < 0.0)
            div_shift += T_REF;
        repeat (4) @(posedge ref_ck);
    endtask

    task automatic run_case(input string name, input real ratio, input int count);
        int expected;
        int low;
        int high;
        int total;
        int bad;
        longint edges_before;
        string label;

        expected = int'(64.0 * ratio);
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        windows.delete();
        sums.delete();
        edges_before = div_edges;
        repeat (64 * count) @(posedge ref_ck);
        #1;

        // skip the first window, which the restart left partly stale
        low = 1000;
        high = 0;
        total = 0;
        for (int i = 1; i < windows.size(); i++) begin
            low = (windows[i] < low) ? windows[i] : low;
            high = (windows[i] > high) ? windows[i] : high;
            total += windows[i];
        end
        bad = 0;
        foreach (sums[i])
            if (sums[i] != 2 * expected)
                bad++;

        $display("%s: windows %0d..%0d over %0d, expected %0d, sums %0d", name, low, high,
                 windows.size(), expected, sums.size());
        label = {name, " windows exact"};
        `CHECK(low == expected && high == expected, label)
        label = {name, " sums exact"};
        `CHECK(bad == 0 && sums.size() >= count - 2, label)
        label = {name, " no count lost over the run"};
        `CHECK(total == (windows.size() - 1) * expected, label)
    endtask

    initial begin
        int gap;
        int misread_low;
        int misread_high;
        int sum_low;
        int sum_high;

        // an edge after time zero, so the asynchronous reset is seen
        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        // 16/16 at three phases
        div_period = T_REF;
        div_phase = 1234.5;
        div_run = 1'b1;
        #100;
        set_phase(3.0);
        run_case("ratio 16/16, divider 3 ps after the reference", 1.0, 12);
        set_phase(1234.5);
        run_case("ratio 16/16, divider 1234.5 ps after", 1.0, 12);
        set_phase(2497.0);
        run_case("ratio 16/16, divider 3 ps before", 1.0, 12);

        // unequal ratios sweep the phase
        div_period = T_REF * 16.0 / 15.0;
        set_phase(700.0);
        run_case("ratio 15/16", 15.0 / 16.0, 20);

        div_period = T_REF * 16.0 / 17.0;
        set_phase(1900.0);
        run_case("ratio 17/16", 17.0 / 16.0, 20);

        // a divider faster than the reference moves the Gray count by two between samples
        div_period = T_REF / 1.5;
        set_phase(400.0);
        run_case("ratio 24/16", 1.5, 20);

        // restart latency
        div_period = T_REF;
        @(negedge ref_ck);
        restart = 1'b1;
        @(negedge ref_ck);
        restart = 1'b0;
        gap = 0;
        while (!done) begin
            @(posedge ref_ck);
            gap++;
            #1;
        end
        `CHECK(gap == 128 && sum >= 11'd127 && sum <= 11'd129, "first sum 128 cycles after restart")

        // Divider edges a picosecond after the sampling edge, then a picosecond before it and back,
        // as a bang-bang loop dithers them in lock.
        set_phase(1.0);
        windows.delete();
        sums.delete();
        misread_low = 100;
        misread_high = 0;
        for (int i = 0; i < 6; i++) begin
            repeat (64 * 3) @(posedge ref_ck);
            div_shift = (i % 2 == 0) ? -2.0 : 2.0;
        end
        repeat (64 * 3) @(posedge ref_ck);
        sum_low = 1000;
        sum_high = 0;
        for (int i = 1; i < windows.size(); i++) begin
            misread_low = (windows[i] < misread_low) ? windows[i] : misread_low;
            misread_high = (windows[i] > misread_high) ? windows[i] : misread_high;
        end
        foreach (sums[i]) begin
            sum_low = (sums[i] < sum_low) ? sums[i] : sum_low;
            sum_high = (sums[i] > sum_high) ? sums[i] : sum_high;
        end
        $display("dithered edge: windows %0d..%0d, sums %0d..%0d", misread_low, misread_high,
                 sum_low, sum_high);
        `CHECK(misread_low == 63 && misread_high == 65, "dithered edge reads 63 and 65")
        `CHECK(sum_low >= 127 && sum_high <= 129, "dithered edge keeps sums within one count")

        $display("DONE");
        $finish;
    end

endmodule
