// Band search through tumiclk_ctrl against the behavioural ring, including references that fit no band.
// sources: tests/rtl/ring_model.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_band_search;

    localparam real F_BAND0 = 4.4e9;
    localparam real F_TARGET = 6.4e9;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_ck;
    logic        bb0;
    logic        bb1;
    logic        bb2;
    logic [14:0] cen;
    logic [8:0]  fine;
    logic        inj_en;
    logic [4:0]  dly;
    logic        lock;
    logic        lol;
    logic        err;

    tumiclk_ctrl dut (
        .*,
        .fall      (),
        .dec       (1'b0),
        .ovr_en    (1'b0),
        .ovr_locked(1'b0),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd0),
        .ovr_fine  (9'd0),
        .ovr_frac  (4'd0),
        .ovr_dly   (5'd0),
        .ovr_fall  (1'b0),
        .pclk      (1'b0),
        .presetn   (rst_n),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (),
        .frac      (),
        .nsel      (),
        .chop      (),
        .up        (),
        .dn        (),
        .lost      (),
        .cal_done  (),
        .cal_end   (),
        .duty_done (),
        .duty_err  (),
        .ctrl_state(),
        .band      (),
        .count     ()
    );

    ring_model #(.F_BAND0(F_BAND0)) ring (
        .ref_ck(ref_ck),
        .cen   (cen),
        .fine  (fine),
        .inj_en(inj_en),
        .div_ck(div_ck),
        .bb0   (bb0),
        .bb1   (bb1),
        .bb2   (bb2)
    );

    always #1250 ref_ck = !ref_ck;

    // the choice the search must make, from exact counts at mid-scale
    task automatic expected_band(input real scale, output int band, output bit fail);
        real count[16];
        for (int b = 0; b < 16; b++)
            count[b] = 128.0 * F_BAND0 * scale * (1.05 ** b) / F_TARGET;
        fail = count[15] < 122.0;
        band = 15;
        for (int b = 15; b >= 0; b--) begin
            if (count[b] >= 128.0) begin
                if (b == 0) begin
                    fail = count[0] > 134.0;
                    band = 0;
                end else begin
                    fail = 1'b0;
                    band = (count[b] - 128.0 <= 128.0 - count[b-1]) ? b : b - 1;
                end
            end
        end
    endtask

    task automatic search_case(input string name, input real scale);
        int  band;
        int  want;
        bit  want_fail;
        int  waited;
        string label;

        ring.scale = scale;
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
        waited = 0;
        while (!inj_en && !err && waited < 4000) begin
            @(negedge ref_ck);
            waited++;
        end
        band = $countones(cen);
        expected_band(scale, want, want_fail);
        $display("%s: scale %.3f, band %0d err %b after %0d cycles, expected band %0d err %b", name,
                 scale, band, err, waited, want, want_fail);
        if (want_fail) begin
            label = {name, ": err raised with injection off"};
            `CHECK(err && !inj_en && fine == 9'd256, label)
            repeat (400) @(negedge ref_ck);
            label = {name, ": err held, injection stays off"};
            `CHECK(err && !inj_en && !lock, label)
        end else begin
            label = {name, ": band chosen, injection on"};
            `CHECK(!err && inj_en && band == want && fine == 9'd256, label)
            label = {name, ": thermometer enables"};
            `CHECK(cen == 15'((16'd1 << band) - 1), label)
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        `CHECK(dly == 5'd16, "dly fixed at 16")

        search_case("typical ring", 1.0);
        search_case("ring 10% slow", 0.9);
        search_case("ring 20% slow", 0.8);
        search_case("ring 10% fast", 1.1);
        search_case("ring 30% fast", 1.3);
        search_case("band 15 four counts slow (R8)", 0.678);
        search_case("band 0 four counts fast (R8)", 1.5);
        search_case("no band, band 15 seven counts slow", 0.66);
        search_case("no band, ring 40% slow", 0.6);
        search_case("no band, band 0 eight counts fast", 1.55);
        search_case("no band, ring 62% fast", 1.62);

        $display("DONE");
        $finish;
    end

endmodule
