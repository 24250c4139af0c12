// band_search alone: a window that ends on the edge of the search's own restart is dropped.
// sources: rtl/band_search.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_band_search_restart;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] sum = '0;
    logic        sum_done = 1'b0;
    logic        restart;
    logic [3:0]  band;
    logic        found;
    logic        fail;
    int          restarts = 0;
    int          fails = 0;
    int          founds = 0;

    band_search dut (.*);

    always #1250 ref_ck = ~ref_ck;

    always @(posedge ref_ck) begin
        restarts <= restarts + restart;
        fails    <= fails + fail;
        founds   <= founds + found;
    end

    // one window's end, as freq_count gives it on the next edge
    task automatic window(input logic [10:0] value);
        sum      <= value;
        sum_done <= 1'b1;
        @(posedge ref_ck);
        sum_done <= 1'b0;
    endtask

    initial begin
        repeat (3) @(posedge ref_ck);
        rst_n <= 1'b1;
        @(posedge ref_ck);
        start <= 1'b1;
        @(posedge ref_ck);
        start <= 1'b0;

        // a stale window of 320 ends on the edge that raises restart
        wait (dut.wait_count == 4'(dut.SETTLE - 1));
        @(negedge ref_ck);
        @(posedge ref_ck);
        sum      <= 11'd320;
        sum_done <= 1'b1;
        #1;
        `CHECK(restart === 1'b1 && sum_done === 1'b1, "restart: high in the cycle the stale window is offered")
        @(posedge ref_ck);
        sum_done <= 1'b0;
        repeat (2) @(posedge ref_ck);
        `CHECK(fails == 0 && founds == 0 && band == 4'd0,
               "restart: the window that meets the restart is dropped, no err at band 0")

        // the first window after the restart counts
        repeat (10) @(posedge ref_ck);
        window(11'd128);
        repeat (2) @(posedge ref_ck);
        `CHECK(founds == 1 && fails == 0 && band == 4'd0, "restart: the next window of 128 finds band 0")

        // a fast window at band 0 that does not meet a restart still fails
        start <= 1'b1;
        @(posedge ref_ck);
        start <= 1'b0;
        wait (restart === 1'b1);
        repeat (5) @(posedge ref_ck);
        window(11'd320);
        repeat (2) @(posedge ref_ck);
        `CHECK(fails == 1, "restart: a window of 320 after the restart fails at band 0")
        $display("DONE");
        $finish;
    end

endmodule
