// Reset test: every output bit of tumiclk_ctrl and of the cosim wrapper is known after reset.
// sources: rtl/tumiclk_cosim.sv core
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

    // search start and override start, outputs packed as {cen, fine, inj_en, dly, lock, lol, err}
    wire [32:0] out_search;
    wire [32:0] out_override;

    tumiclk_ctrl search_start (
        .ref_ck  (ref_ck),
        .rst_n   (rst_n),
        .div_ck  (div_ck),
        .bb0     (bb[0]),
        .bb1     (bb[1]),
        .bb2     (bb[2]),
        .nsel    (2'b10),
        .ovr_en  (1'b0),
        .ovr_band(4'd9),
        .ovr_fine(9'd300),
        .cen     (out_search[32:18]),
        .fine    (out_search[17:9]),
        .inj_en  (out_search[8]),
        .dly     (out_search[7:3]),
        .lock    (out_search[2]),
        .lol     (out_search[1]),
        .err     (out_search[0])
    );

    tumiclk_ctrl override_start (
        .ref_ck  (ref_ck),
        .rst_n   (rst_n),
        .div_ck  (div_ck),
        .bb0     (bb[0]),
        .bb1     (bb[1]),
        .bb2     (bb[2]),
        .nsel    (2'b10),
        .ovr_en  (1'b1),
        .ovr_band(4'd9),
        .ovr_fine(9'd300),
        .cen     (out_override[32:18]),
        .fine    (out_override[17:9]),
        .inj_en  (out_override[8]),
        .dly     (out_override[7:3]),
        .lock    (out_override[2]),
        .lol     (out_override[1]),
        .err     (out_override[0])
    );

    // the wrapper, with rst_n held high from time zero
    logic [31:0] dout;

    tumiclk_cosim #(.OVR_EN(1'b1), .OVR_BAND(4'd9), .OVR_FINE(9'd300)) wrapper (
        .din ({ref_ck, 1'b1, div_ck, bb, 2'b10}),
        .dout(dout)
    );

    int bad_search = 0;
    int bad_override = 0;
    int bad_wrapper = 0;
    bit running = 1'b0;

    always @(negedge ref_ck or negedge div_ck)
        if (running) begin
            bad_search += $isunknown(out_search);
            bad_override += $isunknown(out_override);
            bad_wrapper += $isunknown(dout);
        end

    initial begin
        #1 rst_n = 1'b0;
        #1;
        `CHECK(!$isunknown(out_search), "search start: outputs known during reset")
        `CHECK(!$isunknown(out_override), "override start: outputs known during reset")
        `CHECK(!$isunknown(dout), "wrapper: outputs known from time zero without a reset edge")
        `CHECK(out_override == {15'h01ff, 9'd300, 1'b1, 5'd16, 3'b000}, "override codes out during reset")
        `CHECK(out_search == {15'h0000, 9'd256, 1'b0, 5'd16, 3'b000}, "search start: band 0, mid-scale, injection off in reset")
        `CHECK(dout == {15'h01ff, 9'd300, 1'b1, 5'd16, 1'b0, 1'b0}, "wrapper: override codes from time zero")
        #5000 rst_n = 1'b1;
        running = 1'b1;
        repeat (4000) @(posedge ref_ck);
        running = 1'b0;
        `CHECK(bad_search == 0, "search start: no unknown output bit over 4000 cycles")
        `CHECK(bad_override == 0, "override start: no unknown output bit over 4000 cycles")
        `CHECK(bad_wrapper == 0, "wrapper: no unknown output bit over 4000 cycles")
        $display("DONE");
        $finish;
    end

endmodule
