// Edge polarity from the pin preset: tumiclk_ctrl started locked from the override pins at either
// lock point, with ref_ck low or high at reset, and the loop deck's wrapper at the falling point.
// sources: rtl/tumiclk_cosim.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_preset_fall;

    localparam real REF_PERIOD = 2500.0;
    localparam real PCLK_PERIOD = 7730.0;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] CODES = 3'd2;

    localparam logic [15:0] RUN = 16'h0025;
    localparam logic [15:0] RUN_CODE_OVR = 16'h0065;

    // ref_ck starts low as in the loop deck, ref_late starts high
    logic ref_ck = 1'b0;
    logic ref_late = 1'b1;
    logic rst_n = 1'b1;
    logic div_ck = 1'b0;
    logic bb0 = 1'b0;
    logic bb1 = 1'b0;
    logic bb2 = 1'b0;

    logic        pclk = 1'b0;
    logic        presetn = 1'b1;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

    // preset at the falling lock point, at the rising one, and at the falling one from ref_late
    logic [3:0] fall;
    logic [3:0] lock;
    logic [1:0] state_falling;
    logic [3:0] band_falling;
    logic [8:0] fine_falling;
    logic [4:0] dly_falling;

    tumiclk_ctrl falling (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb0),
        .bb1       (bb1),
        .bb2       (bb2),
        .dec       (1'b0),
        .ovr_en    (1'b1),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd8),
        .ovr_fine  (9'd190),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd14),
        .ovr_fall  (1'b1),
        .pclk      (pclk),
        .presetn   (presetn),
        .paddr     (paddr),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .cen       (),
        .fine      (fine_falling),
        .frac      (),
        .inj_en    (),
        .fall      (fall[0]),
        .dly       (dly_falling),
        .nsel      (),
        .chop      (),
        .up        (),
        .dn        (),
        .lock      (lock[0]),
        .lol       (),
        .err       (),
        .lost      (),
        .cal_done  (),
        .cal_end   (),
        .duty_done (),
        .duty_err  (),
        .ctrl_state(state_falling),
        .band      (band_falling),
        .count     ()
    );

    tumiclk_ctrl rising (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb0),
        .bb1       (bb1),
        .bb2       (bb2),
        .dec       (1'b0),
        .ovr_en    (1'b1),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd8),
        .ovr_fine  (9'd190),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd14),
        .ovr_fall  (1'b0),
        .pclk      (1'b0),
        .presetn   (presetn),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (),
        .cen       (),
        .fine      (),
        .frac      (),
        .inj_en    (),
        .fall      (fall[1]),
        .dly       (),
        .nsel      (),
        .chop      (),
        .up        (),
        .dn        (),
        .lock      (lock[1]),
        .lol       (),
        .err       (),
        .lost      (),
        .cal_done  (),
        .cal_end   (),
        .duty_done (),
        .duty_err  (),
        .ctrl_state(),
        .band      (),
        .count     ()
    );

    tumiclk_ctrl falling_late (
        .ref_ck    (ref_late),
        .rst_n     (rst_n),
        .div_ck    (div_ck),
        .bb0       (bb0),
        .bb1       (bb1),
        .bb2       (bb2),
        .dec       (1'b0),
        .ovr_en    (1'b1),
        .ovr_locked(1'b1),
        .ovr_hold  (1'b0),
        .ovr_band  (4'd8),
        .ovr_fine  (9'd190),
        .ovr_frac  (4'd5),
        .ovr_dly   (5'd14),
        .ovr_fall  (1'b1),
        .pclk      (1'b0),
        .presetn   (presetn),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (),
        .cen       (),
        .fine      (),
        .frac      (),
        .inj_en    (),
        .fall      (fall[2]),
        .dly       (),
        .nsel      (),
        .chop      (),
        .up        (),
        .dn        (),
        .lock      (lock[2]),
        .lol       (),
        .err       (),
        .lost      (),
        .cal_done  (),
        .cal_end   (),
        .duty_done (),
        .duty_err  (),
        .ctrl_state(),
        .band      (),
        .count     ()
    );

    // the loop deck's wrapper, {cen, fine, inj_en, fall, dly, lock}, with its own power-on reset
    logic [31:0] dout;

    tumiclk_cosim #(.OVR_EN(1'b1), .OVR_LOCKED(1'b1), .OVR_BAND(4'd8), .OVR_FINE(9'd190),
                    .OVR_FRAC(4'd5), .OVR_DLY(5'd14), .OVR_FALL(1'b1)) wrapper (
        .din ({ref_ck, rst_n, div_ck, bb0, bb1, bb2, 2'b10}),
        .dout(dout)
    );

    assign fall[3] = dout[6];
    assign lock[3] = dout[0];

    // clocks start 20 ns after time zero, like the loop deck's first reference edge
    localparam real FIRST_EDGE = 20000.0;

    initial begin
        #(FIRST_EDGE);
        forever #(REF_PERIOD / 2.0) ref_ck = !ref_ck;
    end

    initial begin
        #(FIRST_EDGE);
        forever #(REF_PERIOD / 2.0) ref_late = !ref_late;
    end

    always #(PCLK_PERIOD / 2.0) pclk = !pclk;
    always #1250 div_ck = !div_ck;

    // every change of fall from reset on, and fall at each rising ref_ck edge (a pulse)
    int   changes[4] = '{0, 0, 0, 0};
    int   pulses = 0;
    logic [3:0] at_pulse_low = '0;
    logic [3:0] at_pulse_high = '0;
    logic [3:0] last_fall;
    logic watch = 1'b0;
    logic counting = 1'b0;

    always @(fall) begin
        if (counting)
            for (int i = 0; i < 4; i++)
                if (fall[i] !== last_fall[i])
                    changes[i]++;
        last_fall = fall;
    end

    // sampled just before and just after each pulse, which lies in the first picoseconds of the edge
    always @(posedge ref_ck) begin
        if (watch) begin
            pulses++;
            for (int i = 0; i < 4; i++) begin
                if (fall[i] !== 1'b0)
                    at_pulse_low[i] = 1'b1;
                if (fall[i] !== 1'b1)
                    at_pulse_high[i] = 1'b1;
            end
            #100;
            for (int i = 0; i < 4; i++) begin
                if (fall[i] !== 1'b0)
                    at_pulse_low[i] = 1'b1;
                if (fall[i] !== 1'b1)
                    at_pulse_high[i] = 1'b1;
            end
        end
    end

    `include "apb_master.svh"

    // latch outputs, changed in the low half of ref_ck as the latches resolve after samp_ck
    task automatic sample(input logic x0, input logic x1, input logic x2);
        @(negedge ref_ck);
        #300;
        {bb2, bb1, bb0} = {x2, x1, x0};
    endtask

    task automatic settle();
        repeat (8) @(posedge pclk);
        repeat (8) @(posedge ref_ck);
        repeat (8) @(posedge pclk);
    endtask

    string label;

    initial begin
        // reset, the reference still stopped
        #1;
        rst_n = 1'b0;
        presetn = 1'b0;
        #1;
        last_fall = fall;
        counting = 1'b1;
        $sformat(label, "reset: fall %b at the falling preset, %b at the rising one, %b from ref_late, wrapper %b",
                 fall[0], fall[1], fall[2], fall[3]);
        `CHECK(fall === 4'b1101, label)
        #(3.0 * PCLK_PERIOD);
        rst_n = 1'b1;
        presetn = 1'b1;
        #1000;
        $sformat(label, "after reset, before the first reference edge: fall %b (1101), lock %b (1111)", fall, lock);
        `CHECK(fall === 4'b1101 && lock === 4'b1111, label)

        // the first pulses, with the samples between windows as while the edge comes in
        watch = 1'b1;
        repeat (4) sample(1'b0, 1'b1, 1'b1);
        $sformat(label, "first 4 pulses: fall held at 1 (%b) and at 0 (%b), changes %0d %0d %0d %0d (0)",
                 ~at_pulse_high[0], ~at_pulse_low[1], changes[0], changes[1], changes[2], changes[3]);
        `CHECK(at_pulse_high[0] === 1'b0 && at_pulse_high[2] === 1'b0 && at_pulse_high[3] === 1'b0 &&
               at_pulse_low[1] === 1'b0 &&
               changes[0] + changes[1] + changes[2] + changes[3] == 0, label)
        $sformat(label, "track's fall loaded from the preset: %b %b %b (1 0 1)",
                 falling.track_fall, rising.track_fall, falling_late.track_fall);
        `CHECK(falling.track_fall === 1'b1 && rising.track_fall === 1'b0 && falling_late.track_fall === 1'b1, label)
        $sformat(label, "preset start: tracking locked at band %0d, fine %0d, dly %0d (8, 190, 14)", band_falling,
                 fine_falling, dly_falling);
        `CHECK(state_falling == 2'd2 && lock === 4'b1111 && band_falling == 4'd8 &&
               (fine_falling == 9'd190 || fine_falling == 9'd191) && dly_falling == 5'd14, label)

        // samples in the falling window and between windows keep it, 60 cycles in all
        repeat (8) begin
            sample(1'b1, 1'b0, 1'b1);
            repeat (6) sample(1'b0, 1'b0, 1'b0);
        end
        $sformat(label, {"%0d pulses with samples in the falling window and between: the falling presets hold 1 ",
                         "at every pulse (%b), changes %0d %0d %0d (0 0 0)"},
                 pulses, ~(at_pulse_high[0] | at_pulse_high[2] | at_pulse_high[3]), changes[0], changes[2], changes[3]);
        `CHECK(at_pulse_high[0] === 1'b0 && at_pulse_high[2] === 1'b0 && at_pulse_high[3] === 1'b0 &&
               changes[0] == 0 && changes[2] == 0 && changes[3] == 0 && fall === 4'b1111, label)
        $sformat(label, "rising preset: the falling window moves it to 1 once (%0d change)", changes[1]);
        `CHECK(changes[1] == 1 && fall[1] === 1'b1, label)
        watch = 1'b0;

        // a sample in the rising window hands the falling presets back to track
        sample(1'b1, 1'b1, 1'b0);
        sample(1'b0, 1'b0, 1'b0);
        repeat (3) @(posedge ref_ck);
        $sformat(label, "rising window: track moves fall to 0 from the preset (%b)", fall);
        `CHECK(fall === 4'b0000, label)

        // the APB preset still takes over from the pin preset, and hands back to track
        sample(1'b1, 1'b0, 1'b1);
        sample(1'b0, 1'b0, 1'b0);
        repeat (3) @(posedge ref_ck);
        `CHECK(fall[0] === 1'b1 && falling.track_fall === 1'b1, "falling window: fall 1 again")
        apb_write(CTRL, RUN_CODE_OVR);
        settle();
        apb_write(CODES, {4'd8, 2'd0, 1'b0, 9'd190});
        settle();
        $sformat(label, "code_ovr: the CODES preset 0 reaches fall (%b) over the pin preset, track keeps %b",
                 fall[0], falling.track_fall);
        `CHECK(fall[0] === 1'b0 && falling.track_fall === 1'b1, label)
        apb_write(CTRL, RUN);
        wait (falling.reg_code_ovr === 1'b0);
        @(negedge ref_ck);
        #1;
        $sformat(label, "code_ovr cleared: fall %b follows track's %b", fall[0], falling.track_fall);
        `CHECK(fall[0] === 1'b1 && falling.track_fall === 1'b1, label)

        $display("DONE");
        $finish;
    end

endmodule
