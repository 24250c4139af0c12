// sigma_delta: exact 16-cycle means, one-code steps, no wrap at 511, and a ramp of the 13-bit code.
// sources: rtl/track.sv
`timescale 1ps / 1fs
`include "check.svh"

module tb_sigma_delta;

    logic       ref_ck = 1'b0;
    logic       rst_n = 1'b1;
    logic       advance = 1'b0;
    logic       clear = 1'b0;
    logic [8:0] code = 9'd256;
    logic [3:0] frac = 4'd0;
    logic [8:0] fine;

    sigma_delta dut (
        .ref_ck (ref_ck),
        .rst_n  (rst_n),
        .advance(advance),
        .clear  (clear),
        .code   (code),
        .frac   (frac),
        .fine   (fine)
    );

    always #1250 ref_ck = !ref_ck;

    // one output a cycle, sampled just before the next edge
    int outputs[$];

    task automatic start(input logic [8:0] start_code, input logic [3:0] start_frac);
        @(negedge ref_ck);
        advance = 1'b0;
        clear = 1'b1;
        code = start_code;
        frac = start_frac;
        @(negedge ref_ck);
        clear = 1'b0;
        advance = 1'b1;
        outputs.delete();
    endtask

    task automatic run(input int count);
        repeat (count) begin
            @(negedge ref_ck);
            outputs.push_back(int'(fine));
        end
    endtask

    function automatic int largest_step();
        int step = 0;
        for (int i = 1; i < outputs.size(); i++)
            if (outputs[i] - outputs[i-1] > step || outputs[i-1] - outputs[i] > step)
                step = (outputs[i] > outputs[i-1]) ? outputs[i] - outputs[i-1] : outputs[i-1] - outputs[i];
        return step;
    endfunction

    // windows of 16 whose sum is not 16 x code + frac
    function automatic int bad_windows(input int want);
        int bad = 0;
        for (int first = 0; first + 16 <= outputs.size(); first++) begin
            int total = 0;
            for (int i = first; i < first + 16; i++)
                total += outputs[i];
            bad += (total != want);
        end
        return bad;
    endfunction

    int codes[6] = '{0, 1, 255, 256, 510, 509};

    initial begin
        int bad;
        int steps;
        int low;
        int high;
        int windows;
        int error;
        int worst;

        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        // A steady code and fraction, 48 cycles each, so 33 windows of 16 start at every phase of
        // the accumulator.
        foreach (codes[c]) begin
            bad = 0;
            steps = 0;
            low = 511;
            high = 0;
            windows = 0;
            for (int f = 0; f < 16; f++) begin
                start(9'(codes[c]), 4'(f));
                run(48);
                bad += bad_windows(16 * codes[c] + f);
                windows += outputs.size() - 15;
                steps = (largest_step() > steps) ? largest_step() : steps;
                foreach (outputs[i]) begin
                    low = (outputs[i] < low) ? outputs[i] : low;
                    high = (outputs[i] > high) ? outputs[i] : high;
                end
            end
            $display("code %0d: %0d of %0d windows off, outputs %0d..%0d, largest step %0d", codes[c], bad,
                     windows, low, high, steps);
            `CHECK(bad == 0 && windows == 16 * 33, $sformatf("code %0d: every 16-cycle mean is code + frac / 16 for frac 0 to 15", codes[c]))
            `CHECK(steps <= 1 && low == codes[c] && high == codes[c] + 1, $sformatf("code %0d: output within one code, one step a cycle", codes[c]))
        end

        // the checker itself: a fraction of 3 read as 4 must fail every window
        start(9'd255, 4'd3);
        run(48);
        `CHECK(bad_windows(16 * 255 + 4) == 33 && bad_windows(16 * 255 + 3) == 0, "window sum catches a fraction one off")

        // a fraction at the top code stays at 511
        high = 0;
        low = 511;
        for (int f = 1; f < 16; f++) begin
            start(9'd511, 4'(f));
            run(32);
            foreach (outputs[i]) begin
                low = (outputs[i] < low) ? outputs[i] : low;
                high = (outputs[i] > high) ? outputs[i] : high;
            end
        end
        `CHECK(low == 511 && high == 511, "code 511 with a fraction stays at 511, no wrap")

        // Ramps of the 13-bit code by one LSB every four cycles, across the 255/256 carry and up to
        // 511.0 and back. The running sum of output minus input stays within one code, which is
        // the first-order bound, and the output moves at most one code a cycle.
        start(9'd254, 4'd0);
        worst = 0;
        error = 0;
        for (int step = 0; step < 4 * 16 * 3; step++) begin
            {code, frac} = 13'(16 * 254 + step / 4);
            @(negedge ref_ck);
            outputs.push_back(int'(fine));
            error += 16 * int'(fine) - (16 * int'(code) + int'(frac));
            worst = (error > worst) ? error : (-error > worst) ? -error : worst;
        end
        `CHECK(largest_step() <= 1 && worst < 16, $sformatf("ramp 254.0 to 257.0: steps of one code, running error within one code (%0d/16)", worst))

        start(9'd509, 4'd0);
        worst = 0;
        error = 0;
        low = 511;
        for (int step = 0; step < 4 * 16 * 6; step++) begin
            int position;
            position = 16 * 509 + ((step < 4 * 32) ? step / 4 : (step < 4 * 48) ? 32 : 32 - (step - 4 * 48) / 4);
            {code, frac} = 13'(position);
            @(negedge ref_ck);
            outputs.push_back(int'(fine));
            low = (int'(fine) < low) ? int'(fine) : low;
            error += 16 * int'(fine) - position;
            worst = (error > worst) ? error : (-error > worst) ? -error : worst;
        end
        $display("top ramp: largest step %0d, lowest %0d, running error %0d/16", largest_step(), low, worst);
        `CHECK(largest_step() <= 1 && low == 508 && worst < 16, "ramp 509.0 up to 511.0 and down to 508.0: one code a cycle, no wrap")

        // a clear puts the code straight out
        start(9'd300, 4'd15);
        run(5);
        @(negedge ref_ck);
        clear = 1'b1;
        code = 9'd17;
        @(negedge ref_ck);
        clear = 1'b0;
        frac = 4'd0;
        outputs.delete();
        run(16);
        `CHECK(outputs[0] == 17 && bad_windows(16 * 17) == 0, "clear loads the code with an empty accumulator")

        // no advance, no change
        start(9'd100, 4'd7);
        advance = 1'b0;
        run(20);
        `CHECK(largest_step() == 0, "output holds while advance is low")

        $display("DONE");
        $finish;
    end

endmodule
