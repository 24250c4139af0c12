// Closed loop through tumiclk_ctrl and the behavioural ring: start-up, lock at either x0 edge,
// one-count misreads in lock, a frequency step, a change of division ratio and slipping starts.
// sources: tests/rtl/ring_model.sv core
`timescale 1ps / 1fs
`include "check.svh"

module tb_loop;

    localparam real F_BAND0 = 4.4e9;
    localparam real F_TARGET = 6.4e9;

    logic        ref_ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        ovr_en = 1'b0;
    logic [3:0]  ovr_band = 4'd0;
    logic [8:0]  ovr_fine = 9'd0;
    logic        ovr_locked = 1'b0;
    logic        ovr_hold = 1'b0;
    logic [3:0]  ovr_frac = 4'd0;
    logic [4:0]  ovr_dly = 5'd16;
    logic        ovr_fall = 1'b0;
    logic        div_ck;
    logic        bb0;
    logic        bb1;
    logic        bb2;
    logic [14:0] cen;
    logic [8:0]  fine;
    logic [3:0]  frac;
    logic        inj_en;
    logic [4:0]  dly;
    logic        lock;
    logic        lol;
    logic        err;
    logic        lost;
    logic        cal_done;
    logic        cal_end;
    logic [1:0]  ctrl_state;
    logic [3:0]  band;
    logic [10:0] count;
    logic [1:0]  nsel;

    // APB, for the division ratio
    logic        pclk = 1'b0;
    logic [2:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;

    tumiclk_ctrl dut (
        .*,
        .fall      (),
        .dec       (1'b0),
        .presetn   (rst_n),
        .chop      (),
        .up        (),
        .dn        (),
        .duty_done (),
        .duty_err  ()
    );

    ring_model #(.F_BAND0(F_BAND0), .BETA(0.26)) ring (
        .ref_ck(ref_ck),
        .cen   (cen),
        .fine  (fine),
        .inj_en(inj_en),
        .dly   (dly),
        .div_ck(div_ck),
        .bb0   (bb0),
        .bb1   (bb1),
        .bb2   (bb2)
    );

    always #1250 ref_ck = !ref_ck;
    always #3650 pclk = !pclk;

    // APB transfers
    `include "apb_master.svh"

    // monitors
    int  misreads = 0;
    int  lock_drops = 0;
    int  code_low = 511;
    int  code_high = 0;
    real rise_far = 0.0;
    real fall_far = 0.0;
    real edge_low = 1.0;
    real edge_high = -1.0;
    real error_sum = 0.0;
    int  watched = 0;
    bit  watch = 1'b0;

    always @(posedge ref_ck) begin
        #2;
        if (watch) begin
            if (dut.u_count.cycle == 6'd0 && (dut.u_count.window == 10'd63 || dut.u_count.window == 10'd65))
                misreads++;
            if (!lock)
                lock_drops++;
            code_low = (int'(fine) < code_low) ? int'(fine) : code_low;
            code_high = (int'(fine) > code_high) ? int'(fine) : code_high;
            rise_far = (abs(ring.position - $floor(ring.position + 0.5)) > rise_far) ?
                       abs(ring.position - $floor(ring.position + 0.5)) : rise_far;
            fall_far = (abs(ring.position - 0.5) > fall_far) ? abs(ring.position - 0.5) : fall_far;
            edge_low = (ring.error < edge_low) ? ring.error : edge_low;
            edge_high = (ring.error > edge_high) ? ring.error : edge_high;
            error_sum += ring_error();
            watched++;
        end
    end

    function automatic real abs(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real ring_error();
        return ring.frequency(cen, fine) / F_TARGET - 1.0;
    endfunction

    task automatic pulse_reset();
        @(negedge ref_ck);
        rst_n = 1'b0;
        @(negedge ref_ck);
        rst_n = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(negedge ref_ck);
            cycles++;
        end
    endtask

    // Peak-to-peak of the x0 edge against the reference edge, in ps, since start_watch.
    function automatic real wander();
        return (edge_high - edge_low) * 1e12 / F_TARGET;
    endfunction

    // Start from preset codes at band 8, with the ring scaled so the target sits at code 207.4 and
    // the x0 edge 20 ps from the reference edge, as the transistor loop starts.
    task automatic preset_start(input bit locked, input bit held, input logic [3:0] fraction);
        @(negedge ref_ck);
        rst_n = 1'b0;
        ovr_en = 1'b1;
        ovr_locked = locked;
        ovr_hold = held;
        ovr_band = 4'd8;
        ovr_fine = 9'd207;
        ovr_frac = fraction;
        ovr_dly = 5'd16;
        ring.div_offset = 3.0;
        ring.scale = F_TARGET / (F_BAND0 * (1.05 ** 8) * (1.0 + 0.16 * (207.4 - 256.0) / 512.0));
        #1;
        ring.phase = $floor(ring.phase) + 20e-12 * F_TARGET;
        @(negedge ref_ck);
        rst_n = 1'b1;
    endtask

    // Offsets from 16 x ref at the start, in percent, and ring phases at release of reset. The
    // two x0 edges look alike to the loop, so half a period of phase covers both.
    real offsets[6] = '{0.21, 0.39, 0.45, 0.53, 0.67, -0.4};
    real start_phases[8] = '{0.0, 0.0625, 0.125, 0.1875, 0.25, 0.3125, 0.375, 0.4375};

    // Override start from band 8 and code 207, with the ring scaled so it starts the given
    // percentage off.
    task automatic offset_start(input real percent, input real start_phase, output int cycles);
        @(negedge ref_ck);
        rst_n = 1'b0;
        ovr_en = 1'b1;
        ovr_band = 4'd8;
        ovr_fine = 9'd207;
        #1;
        ring.scale = 1.0;
        ring.scale = (1.0 + percent / 100.0) * F_TARGET / ring.frequency(cen, ovr_fine);
        ring.phase = $floor(ring.phase) + start_phase;
        @(negedge ref_ck);
        rst_n = 1'b1;
        wait_lock(8000, cycles);
    endtask

    task automatic start_watch();
        misreads = 0;
        lock_drops = 0;
        code_low = 511;
        code_high = 0;
        rise_far = 0.0;
        fall_far = 0.0;
        edge_low = 1.0;
        edge_high = -1.0;
        error_sum = 0.0;
        watched = 0;
        watch = 1'b1;
    endtask

    initial begin
        int    cycles;
        real   mean_error;
        real   whole_wander;
        string label;

        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        // With a stronger pull this start meets a slip of one ring cycle every 16 reference
        // cycles, which the decimated window decisions alias to no net step while the count reads
        // within one. The rotation of (bb1, bb2) must pull it in, and lock must not be declared
        // while it slips.
        ring.beta = 0.3;
        pulse_reset();
        repeat (2000) @(negedge ref_ck);
        start_watch();
        repeat (6000) @(negedge ref_ck);
        watch = 1'b0;
        $display("slip case: fine %0d..%0d, error %.4f%%, lock %b, reference edge within %.3f of a period from the rising x0 edge",
                 code_low, code_high, 100.0 * ring_error(), lock, rise_far);
        `CHECK(rise_far < 0.1 || fall_far < 0.1 || lock_drops == 6000, "no lock declared on a slipping ring")
        `CHECK(ring_error() > -0.001 && ring_error() < 0.001, "start-up with beta 0.3 reaches 0.1% within 20 us")
        ring.beta = 0.26;


        // start-up from reset
        ring.scale = 1.0;
        pulse_reset();
        wait_lock(8000, cycles);
        $display("start-up: lock after %.2f us, band %0d fine %0d, error %.4f%%", cycles * 2.5e-3,
                 $countones(cen), fine, 100.0 * ring_error());
        `CHECK(lock && cycles * 2.5e-3 < 20.0, "start-up locks within 20 us")
        `CHECK(!lol && !err && inj_en, "start-up: no loss of lock or error")

        // Put the divider edge on the reference edge at the mean lock phase, so the count misreads
        // as the code dithers the phase either side of it.
        mean_error = 0.0;
        repeat (256) begin
            @(negedge ref_ck);
            mean_error += ring.error / 256.0;
        end
        ring.div_offset = -(ring.edge_count + mean_error);
        repeat (256) @(negedge ref_ck);
        start_watch();
        repeat (64 * 60) @(negedge ref_ck);
        watch = 1'b0;
        $display("in lock: %0d windows of 63 or 65, fine %0d..%0d, reference edge within %.3f of a period from the rising x0 edge, %.3f from the falling one",
                 misreads, code_low, code_high, rise_far, fall_far);
        `CHECK(misreads > 0, "windows of 63 and 65 occur in lock")
        `CHECK(lock_drops == 0 && !lol, "one-count misreads leave lock in place")
        `CHECK(code_high - code_low <= 4 && (rise_far < 0.1 || fall_far < 0.1), "one-count misreads leave the code within four codes")
        `CHECK(ring_error() > -0.001 && ring_error() < 0.001, "locked ring within 0.1% of 16 x ref")

        // a two-count frequency step in lock
        ring.scale = 1.02;
        cycles = 0;
        while (!lol && cycles < 400) begin
            @(negedge ref_ck);
            cycles++;
        end
        $display("frequency step of 2%%: lol after %0d cycles", cycles);
        `CHECK(lol && !lock, "a two-count error in lock sets lol")
        wait_lock(8000, cycles);
        $display("relock after %.2f us, band %0d fine %0d, error %.4f%%", cycles * 2.5e-3,
                 $countones(cen), fine, 100.0 * ring_error());
        `CHECK(lock && lol, "the loop relocks and lol stays set")
        `CHECK(ring_error() > -0.001 && ring_error() < 0.001, "relocked ring within 0.1% of 16 x ref")

        // a new division ratio from CTRL (enable, nsel 1, duty_en) starts the search again
        apb_write(3'd0, 16'h0023);
        while (nsel != 2'b01) @(negedge ref_ck);
        repeat (3) @(negedge ref_ck);
        `CHECK(!inj_en && !lock && $countones(cen) == 0 && fine == 9'd256, "nsel change restarts the band search")
        wait_lock(8000, cycles);
        `CHECK(lock, "lock after the nsel change")

        // override start at the rising x0 edge from preset codes
        ring.scale = 1.0;
        ring.div_offset = 3.0;
        ovr_en = 1'b1;
        ovr_band = 4'd8;
        ovr_fine = 9'd207;
        @(negedge ref_ck);
        rst_n = 1'b0;
        #1;
        `CHECK($countones(cen) == 8 && fine == 9'd207 && inj_en, "override codes and injection out during reset")
        ring.phase = $floor(ring.phase) + 0.08;
        @(negedge ref_ck);
        rst_n = 1'b1;
        @(negedge ref_ck);
        `CHECK($countones(cen) == 8 && fine == 9'd207 && inj_en && dut.state == dut.TRACK,
               "override skips the search and tracks at once")
        wait_lock(2000, cycles);
        start_watch();
        repeat (64 * 10) @(negedge ref_ck);
        watch = 1'b0;
        $display("override start, rising edge: lock after %0d cycles, fine %0d..%0d, within %.3f of a period from the rising x0 edge",
                 cycles, code_low, code_high, rise_far);
        `CHECK(lock && !lol && code_high - code_low <= 8, "override start locks near the preset code")
        `CHECK(rise_far < 0.1, "lock stays at the rising x0 edge")

        // override start near the falling x0 edge, which must hold there
        @(negedge ref_ck);
        rst_n = 1'b0;
        #1;
        ring.phase = $floor(ring.phase) + 0.55;
        @(negedge ref_ck);
        rst_n = 1'b1;
        wait_lock(2000, cycles);
        start_watch();
        repeat (64 * 20) @(negedge ref_ck);
        watch = 1'b0;
        $display("override start, falling edge: lock after %0d cycles, fine %0d..%0d, within %.3f of a period from the falling x0 edge",
                 cycles, code_low, code_high, fall_far);
        `CHECK(lock && !lol && code_high - code_low <= 8, "falling-edge start locks near the preset code")
        `CHECK(fall_far < 0.1, "lock stays at the falling x0 edge")

        // Acquisition start from preset codes, for the whole-code limit cycle before lock.
        preset_start(1'b0, 1'b0, 4'd0);
        repeat (64) @(negedge ref_ck);
        start_watch();
        repeat (120) @(negedge ref_ck);
        watch = 1'b0;
        $display("preset acquisition start, cycles 64 to 184: lock %b, fine %0d..%0d, edge wander %.2f ps peak to peak",
                 lock, code_low, code_high, wander());
        whole_wander = wander();

        // locked start: lock from the first cycle and fractional tracking from fraction 6
        preset_start(1'b1, 1'b0, 4'd6);
        @(negedge ref_ck);
        `CHECK(lock && inj_en && dly == 5'd16 && $countones(cen) == 8 && fine == 9'd207 && frac == 4'd6 && dut.state == dut.TRACK,
               "locked start: lock, injection, dly, codes and fraction from the first cycle")
        start_watch();
        repeat (40) @(negedge ref_ck);
        watch = 1'b0;
        $display("locked start, first 40 cycles: fine %0d..%0d, lock drops %0d, edge %.2f..%.2f ps",
                 code_low, code_high, lock_drops, edge_low * 1e12 / F_TARGET, edge_high * 1e12 / F_TARGET);
        `CHECK(lock_drops == 0 && code_low >= 206 && code_high <= 208, "locked start: lock held, code within one of the preset over 40 cycles")
        repeat (400) @(negedge ref_ck);
        start_watch();
        repeat (64 * 8) @(negedge ref_ck);
        watch = 1'b0;
        $display("locked start, settled: fine %0d..%0d, code %.4f, mean error %.4f%%, edge wander %.2f ps peak to peak, %.2f ps before lock",
                 code_low, code_high, real'(dut.u_track.code) + real'(frac) / 16.0, 100.0 * error_sum / watched, wander(), whole_wander);
        `CHECK(lock_drops == 0 && !lol && cal_done, "locked start: lock held over 950 cycles, calibration counted as done")
        `CHECK(code_high - code_low == 1 && abs(error_sum / watched) < 0.0001, "locked start: the code dithers between two codes and the mean error is under 0.01%")
        `CHECK(wander() < 0.5 * whole_wander, "locked start: fractional tracking halves the edge wander of whole codes")

        // held code: no tracking and no sigma-delta
        preset_start(1'b1, 1'b1, 4'd6);
        start_watch();
        repeat (64 * 8) @(negedge ref_ck);
        watch = 1'b0;
        $display("held start: fine %0d..%0d, frac %0d, lock drops %0d, edge %.2f..%.2f ps", code_low, code_high, frac,
                 lock_drops, edge_low * 1e12 / F_TARGET, edge_high * 1e12 / F_TARGET);
        `CHECK(code_low == 207 && code_high == 207 && frac == 4'd0 && lock_drops == 0 && inj_en,
               "held start: code stays at 207 with lock and injection on")
        ovr_hold = 1'b0;
        ovr_locked = 1'b0;
        ovr_frac = 4'd0;

        // Starts a fraction of a percent off, where the slip could fall in step with the code's
        // own dither and hold the code still.
        ring.beta = 0.26;
        foreach (offsets[i]) begin
            foreach (start_phases[j]) begin
                offset_start(offsets[i], start_phases[j], cycles);
                label = $sformatf("start %.2f%% %s, phase %.4f", abs(offsets[i]),
                                  (offsets[i] < 0.0) ? "slow" : "fast", start_phases[j]);
                $display("%s: lock after %.2f us, fine %0d, error %.4f%%", label, cycles * 2.5e-3, fine,
                         100.0 * ring_error());
                `CHECK(lock && cycles * 2.5e-3 < 20.0 && ring_error() > -0.001 && ring_error() < 0.001,
                       {label, ": locks within 20 us and 0.1%"})
            end
        end

        $display("DONE");
        $finish;
    end

endmodule
