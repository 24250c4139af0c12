// Behavioural ring, divider and sampling latches for the control-logic testbenches.
//
// The ring frequency follows the band and fine codes, and the phase advances between reference
// edges. At each reference edge the latches read x0, x1 and x2 at an offset s0 + (dly - 16) x
// TRIM_STEP after the injection's neutral point, then the injection, unless skipped, pulls the phase
// a fraction BETA of the way to the nearest x0 edge, rising or falling. Divider edges are placed
// where the phase crosses multiples of DIVIDE, with div_offset shifting them against the x0 edges.
module ring_model #(
    parameter real F_BAND0 = 4.4e9,
    parameter real STEP    = 1.05,
    parameter real SPAN    = 0.16,
    parameter int  DIVIDE  = 16,
    parameter real BETA    = 0.3,
    parameter real T_REF     = 2500.0,
    parameter real TRIM_STEP = 0.56
) (
    input  logic        ref_ck,
    input  logic [14:0] cen,
    input  logic [8:0]  fine,
    input  logic        inj_en,
    input  logic [4:0]  dly = 5'd16,
    output logic        div_ck,
    output logic        bb0,
    output logic        bb1,
    output logic        bb2
);

    localparam real PI = 3.141592653589793;

    // set by the testbenches, s0 in ps
    real scale      = 1.0;
    real beta       = BETA;
    real phase      = 0.0;
    real div_offset = 0.0;
    real s0         = 0.0;

    real     freq;
    realtime last;
    longint  divided;
    real     error;
    real     position;
    real     edge_count;
    real     sampled;

    function automatic real frequency(input logic [14:0] enables, input logic [8:0] code);
        return F_BAND0 * scale * (STEP ** $countones(enables)) * (1.0 + SPAN * (real'(code) - 256.0) / 512.0);
    endfunction

    function automatic logic x0_at(input real p);
        return (p - $floor(p)) < 0.5;
    endfunction

    // distance to the nearest x0 edge in cycles, positive when the edge has passed
    function automatic real edge_error(input real p);
        real half;
        half = 2.0 * p;
        return (half - $floor(half + 0.5)) / 2.0;
    endfunction

    initial begin
        div_ck  = 1'b0;
        bb0     = 1'b0;
        bb1     = 1'b0;
        bb2     = 1'b0;
        last    = 0;
        divided = 0;
        error   = 0.0;
        #1;
        freq = frequency(cen, fine);
    end

    always @(posedge ref_ck) begin
        real     dt;
        real     half_period;
        longint  next;

        // advance to this edge
        phase = phase + freq * ($realtime - last) * 1e-12;
        last  = $realtime;

        // latches, resolved shortly after the edge
        sampled = phase + freq * (s0 + (real'(dly) - 16.0) * TRIM_STEP) * 1e-12;
        bb0 <= #10 x0_at(sampled);
        bb1 <= #10 !x0_at(sampled - 1.0 / 6.0);
        bb2 <= #10 x0_at(sampled - 1.0 / 3.0);

        // injection
        position = phase - $floor(phase);
        error = edge_error(phase);
        edge_count = phase - DIVIDE * $floor(phase / DIVIDE) - error;
        if (inj_en)
            phase = phase - beta * $sin(4.0 * PI * error) / (4.0 * PI);

        // new codes from the logic
        #1;
        phase = phase + freq * 1e-12;
        last  = $realtime;
        freq  = frequency(cen, fine);

        // divider edges up to the next reference edge
        half_period = 0.5e12 * DIVIDE / freq;
        next = divided + 1;
        dt = (real'(next * DIVIDE) - div_offset - phase) / freq * 1e12;
        while (dt < T_REF - 1.0) begin
            if (dt < 0.0)
                dt = 0.0;
            div_ck <= #(dt) 1'b1;
            div_ck <= #(dt + half_period) 1'b0;
            divided = next;
            next = divided + 1;
            dt = (real'(next * DIVIDE) - div_offset - phase) / freq * 1e12;
        end
    end

endmodule
