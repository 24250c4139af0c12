// duty_trim against a table of one seed's measured buffer and detector.
//
// The table (+table=FILE) holds the difference of averages, out less outb, at which the decision
// flips, for chop low and high, each with the comparator's latch holding 0 and 1 from the cycle
// before; then that difference at each signed code from -15 to +15, all in volts. A decision reads
// the duty as high where the code's difference is above the flip of the current chop phase and
// latch state, so the comparator's hysteresis is kept. Until the averagers have had SETTLE cycles
// since the last change of code or chop, the plant gives the opposite decision, so a logic that
// reads early goes wrong.
`timescale 1ps / 1fs

module duty_table_plant #(
    parameter real PERIOD = 2500.0,
    parameter int  SETTLE = 8
) (
    input  logic       ref_ck,
    input  logic       chop,
    input  logic [3:0] up,
    input  logic [3:0] dn,
    output logic       dec
);

    real flips[4];
    real diffs[31];
    real changed_at = 0.0;
    bit  loaded = 1'b0;

    // the comparator's own decision, which its latch holds into the next one; the wrong readings
    // stand for the averagers' lag and leave it alone
    bit  held = 1'b0;

    initial begin
        string path;
        int    file;
        int    count;
        dec = 1'b0;
        if (!$value$plusargs("table=%s", path)) begin
            $display("ERROR: no +table=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot open %s", path);
            $finish;
        end
        count = 0;
        for (int index = 0; index < 4; index++)
            count += $fscanf(file, "%g", flips[index]);
        for (int code = 0; code < 31; code++)
            count += $fscanf(file, "%g", diffs[code]);
        if (count != 35) begin
            $display("ERROR: %s holds %0d numbers, expected 35", path, count);
            $finish;
        end
        $fclose(file);
        loaded = 1'b1;
    end

    always @(chop, up, dn)
        changed_at = $realtime;

    always @(posedge ref_ck) begin
        int code;
        bit high;
        bit decision;
        bit settled;
        if (up != 4'd0 && dn != 4'd0) begin
            $display("ERROR: up %0d and dn %0d both on", up, dn);
            $finish;
        end
        code = int'(up) - int'(dn);
        high = diffs[code + 15] > flips[2 * chop + held];
        decision = high ^ chop;
        held = decision;
        settled = $realtime - changed_at > SETTLE * PERIOD - 0.5 * PERIOD;
        dec <= #30 settled ? decision : !decision;
    end

endmodule

module duty_table_tb;

    logic       ref_ck = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dec;
    logic       chop;
    logic [3:0] up;
    logic [3:0] dn;
    logic       done;
    logic       range_err;
    int         cycles = 0;
    int         limit = 4000;

    duty_trim dut (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .start    (start),
        .dec      (dec),
        .ovr      (1'b0),
        .ovr_up   (4'd0),
        .ovr_dn   (4'd0),
        .chop     (chop),
        .up       (up),
        .dn       (dn),
        .done     (done),
        .range_err(range_err)
    );

    duty_table_plant plant (
        .ref_ck(ref_ck),
        .chop  (chop),
        .up    (up),
        .dn    (dn),
        .dec   (dec)
    );

    always #1250 ref_ck = !ref_ck;

    always @(posedge ref_ck)
        cycles++;

    // Icarus can report a concatenation of known variables as unknown, so it goes through a
    // vector argument first.
    function automatic bit has_unknown(input logic [9:0] bits);
        return $isunknown(bits);
    endfunction

    initial begin
        void'($value$plusargs("cycles=%d", limit));
        repeat (2) @(negedge ref_ck);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_ck);
        start = 1'b1;
        while (done !== 1'b1 && cycles < limit)
            @(negedge ref_ck);
        // a few cycles past done, to show the code holds
        repeat (4) @(negedge ref_ck);
        if (has_unknown({done, up, dn, range_err}))
            $display("ERROR: unknown output, up %b dn %b done %b range_err %b", up, dn, done, range_err);
        $display("done = %0d", done === 1'b1);
        $display("code = %0d", int'(up) - int'(dn));
        $display("range_err = %0d", range_err === 1'b1);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
