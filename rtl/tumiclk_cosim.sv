// d_cosim wrapper for tumiclk_ctrl: one input and one output vector, first SPICE node at the MSB.
`timescale 1ps / 1ps

module tumiclk_cosim #(
    parameter bit       OVR_EN     = 1'b1,
    parameter bit       OVR_LOCKED = 1'b0,
    parameter bit       OVR_HOLD   = 1'b0,
    parameter bit [3:0] OVR_BAND   = 4'd8,
    parameter bit [8:0] OVR_FINE   = 9'd256,
    parameter bit [3:0] OVR_FRAC   = 4'd0,
    parameter bit [4:0] OVR_DLY    = 5'd16,
    parameter bit       OVR_FALL   = 1'b0
) (
    // din[1:0] (nsel1, nsel0) are left unused so that the vector stays as the loop deck wires it.
    // The divider takes nsel from CTRL now.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  din,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] dout
);

    logic [14:0] cen;
    logic [8:0]  fine;
    logic        inj_en;
    logic        fall;
    logic [4:0]  dly;
    logic        lock;

    // The Icarus bridge carries at most 32 bits a port. err can only rise after a band search,
    // which the override skips, so it stays inside with the status bits, and so does lol, which
    // the loop bench does not read.
    /* verilator lint_off UNUSEDSIGNAL */
    logic        lol;
    logic        err;
    logic [3:0]  frac;
    logic        lost;
    logic        cal_done;
    logic        cal_end;
    logic [1:0]  ctrl_state;
    logic [3:0]  band;
    logic [10:0] count;
    logic        duty_done;
    logic        duty_err;
    logic [15:0] prdata;

    // The loop deck ties the divider and the duty trim pins through 1 kOhm, and the 32-bit port
    // has no room for them.
    logic [1:0]  nsel;
    logic        chop;
    logic [3:0]  up;
    logic [3:0]  dn;
    /* verilator lint_on UNUSEDSIGNAL */

    // Power-on reset pulse. The bridge sets din before any process starts, so a reset held low
    // from time zero gives no edge. The #0 moves the falling edge past the start of every process.
    logic power_on_n;

    initial begin
        power_on_n = 1'b1;
        #0 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    logic rst_n;

    assign rst_n = din[6] & power_on_n;

    // The APB port stays idle in reset, so the loop runs on the register reset values (enabled,
    // divide by 16, duty trim on, no code override). With dec low the duty trim runs to an end, which
    // nothing in the loop deck sees.
    tumiclk_ctrl u_ctrl (
        .ref_ck    (din[7]),
        .rst_n     (rst_n),
        .div_ck    (din[5]),
        .bb0       (din[4]),
        .bb1       (din[3]),
        .bb2       (din[2]),
        .dec       (1'b0),
        .pclk      (1'b0),
        .presetn   (rst_n),
        .paddr     (3'd0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .pwdata    (16'd0),
        .prdata    (prdata),
        .ovr_en    (OVR_EN),
        .ovr_locked(OVR_LOCKED),
        .ovr_hold  (OVR_HOLD),
        .ovr_band  (OVR_BAND),
        .ovr_fine  (OVR_FINE),
        .ovr_frac  (OVR_FRAC),
        .ovr_dly   (OVR_DLY),
        .ovr_fall  (OVR_FALL),
        .cen       (cen),
        .fine      (fine),
        .frac      (frac),
        .inj_en    (inj_en),
        .fall      (fall),
        .dly       (dly),
        .nsel      (nsel),
        .chop      (chop),
        .up        (up),
        .dn        (dn),
        .lock      (lock),
        .lol       (lol),
        .err       (err),
        .lost      (lost),
        .cal_done  (cal_done),
        .cal_end   (cal_end),
        .duty_done (duty_done),
        .duty_err  (duty_err),
        .ctrl_state(ctrl_state),
        .band      (band),
        .count     (count)
    );

    assign dout = {cen, fine, inj_en, fall, dly, lock};

endmodule
