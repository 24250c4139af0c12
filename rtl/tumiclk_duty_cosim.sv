// d_cosim wrapper for duty_trim in the duty deck: one input and one output vector, first SPICE node at the MSB.
`timescale 1ps / 1ps

module tumiclk_duty_cosim #(
    parameter int START_CYCLES = 4
) (
    input  logic [2:0] din,
    output logic [10:0] dout
);

    logic       ref_ck;
    logic       rst_n;
    logic       chop;
    logic [3:0] up;
    logic [3:0] dn;
    logic       done;
    logic       range_err;

    // Power-on reset pulse. The bridge sets din before any process starts, so a reset held low
    // from time zero gives no edge. The #0 moves the falling edge past the start of every process.
    logic power_on_n;

    initial begin
        power_on_n = 1'b1;
        #0 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    assign ref_ck = din[2];
    assign rst_n  = din[1] & power_on_n;

    // start, START_CYCLES reference edges after reset
    logic [15:0] start_count;
    logic        start;

    assign start = start_count == 16'(START_CYCLES);

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            start_count <= '0;
        else if (!start)
            start_count <= start_count + 1'b1;
    end

    duty_trim u_trim (
        .ref_ck   (ref_ck),
        .rst_n    (rst_n),
        .start    (start),
        .dec      (din[0]),
        .ovr      (1'b0),
        .ovr_up   (4'd0),
        .ovr_dn   (4'd0),
        .chop     (chop),
        .up       (up),
        .dn       (dn),
        .done     (done),
        .range_err(range_err)
    );

    assign dout = {chop, up, dn, done, range_err};

endmodule
