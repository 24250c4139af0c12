// d_cosim wrapper for tumiclk_ctrl: one input and one output vector, first SPICE node at the MSB.
`timescale 1ps / 1ps

module tumiclk_cosim #(
    parameter bit       OVR_EN     = 1'b1,
    parameter bit       OVR_LOCKED = 1'b0,
    parameter bit       OVR_HOLD   = 1'b0,
    parameter bit [3:0] OVR_BAND   = 4'd8,
    parameter bit [8:0] OVR_FINE   = 9'd256,
    parameter bit [3:0] OVR_FRAC   = 4'd0,
    parameter bit [4:0] OVR_DLY    = 5'd16
) (
    input  logic [7:0]  din,
    output logic [31:0] dout
);

    logic [14:0] cen;
    logic [8:0]  fine;
    logic        inj_en;
    logic [4:0]  dly;
    logic        lock;
    logic        lol;

    // The Icarus bridge carries at most 32 bits a port. err can only rise after a band search,
    // which the override skips, so it stays inside with the status bits.
    /* verilator lint_off UNUSEDSIGNAL */
    logic        err;
    logic [3:0]  frac;
    logic        lost;
    logic        cal_done;
    logic        cal_end;
    logic [1:0]  ctrl_state;
    logic [3:0]  band;
    logic [10:0] count;
    /* verilator lint_on UNUSEDSIGNAL */

    // Power-on reset pulse. The bridge sets din before any process starts, so a reset held low
    // from time zero gives no edge. The #0 moves the falling edge past the start of every process.
    logic power_on_n;

    initial begin
        power_on_n = 1'b1;
        #0 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    tumiclk_ctrl u_ctrl (
        .ref_ck    (din[7]),
        .rst_n     (din[6] & power_on_n),
        .div_ck    (din[5]),
        .bb0       (din[4]),
        .bb1       (din[3]),
        .bb2       (din[2]),
        .nsel      (din[1:0]),
        .ovr_en    (OVR_EN),
        .ovr_locked(OVR_LOCKED),
        .ovr_hold  (OVR_HOLD),
        .ovr_band  (OVR_BAND),
        .ovr_fine  (OVR_FINE),
        .ovr_frac  (OVR_FRAC),
        .ovr_dly   (OVR_DLY),
        .cen       (cen),
        .fine      (fine),
        .frac      (frac),
        .inj_en    (inj_en),
        .dly       (dly),
        .lock      (lock),
        .lol       (lol),
        .err       (err),
        .lost      (lost),
        .cal_done  (cal_done),
        .cal_end   (cal_end),
        .ctrl_state(ctrl_state),
        .band      (band),
        .count     (count)
    );

    assign dout = {cen, fine, inj_en, dly, lock, lol};

endmodule
