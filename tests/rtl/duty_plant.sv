// Behavioural output buffer and duty detector for the duty-trim testbenches.
`timescale 1ps / 1fs

module duty_plant #(
    parameter real PERIOD = 2500.0,
    parameter int  SETTLE = 8
) (
    input  logic       ref_ck,
    input  logic       chop,
    input  logic [3:0] up,
    input  logic [3:0] dn,
    output logic       dec
);

    localparam real STEP = 0.25;

    // buffer duty at code 0 in percent, comparator offset in codes
    real d0 = 50.0;
    real offset = 0.0;

    // statistics since the last clear, with the shortest time between changes counted from the clear
    int  ties = 0;
    int  both_banks = 0;
    int  chop_rises = 0;
    int  chop_falls = 0;
    int  changes = 0;
    real shortest = 1.0e12;

    real changed_at = 0.0;
    real cleared_at = 0.0;
    bit  chop_last = 1'b0;

    initial dec = 1'b0;

    // error in codes, positive when the duty of out is above 50%
    function automatic real error_codes(input int code);
        return (d0 + STEP * code - 50.0) / STEP;
    endfunction

    // comparator input with chop low (out on inp) or high (outb on inp), offset on inp
    function automatic real input_codes(input int code, input bit swapped);
        return (swapped ? -error_codes(code) : error_codes(code)) + offset;
    endfunction

    // dec is 1 when inp is above inm
    function automatic bit decision(input int code, input bit swapped);
        return input_codes(code, swapped) > 0.0;
    endfunction

    task automatic clear();
        ties = 0;
        both_banks = 0;
        chop_rises = 0;
        chop_falls = 0;
        changes = 0;
        shortest = 1.0e12;
        cleared_at = $realtime;
    endtask

    // Bits that move in one time step, in several delta cycles, count as one change.
    always @(chop, up, dn) begin
        if (changes == 0 || $realtime != changed_at) begin
            if ($realtime - (changes > 0 ? changed_at : cleared_at) < shortest)
                shortest = $realtime - (changes > 0 ? changed_at : cleared_at);
            changes++;
            changed_at = $realtime;
        end
        if (up != 4'd0 && dn != 4'd0)
            both_banks++;
        if (chop && !chop_last)
            chop_rises++;
        if (!chop && chop_last)
            chop_falls++;
        chop_last = chop;
    end

    // The comparator decides on each rising edge and holds through the cycle. Until the averagers
    // have had SETTLE cycles since the last trim or chop change, it gives the opposite of the
    // settled decision, so a logic that reads early is sent the wrong way.
    always @(posedge ref_ck) begin
        int  code;
        bit  settled;
        code = int'(up) - int'(dn);
        settled = $realtime - changed_at > SETTLE * PERIOD - 0.5 * PERIOD;
        if (input_codes(code, chop) == 0.0)
            ties++;
        dec <= #30 settled ? decision(code, chop) : !decision(code, chop);
    end

endmodule
