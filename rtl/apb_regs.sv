// APB register block.
//
// The registers sit in the pclk domain and the core runs on ref_ck, and the two clocks are
// unrelated. Each direction crosses with its own free-running toggle handshake, which hands over a
// stable copy of every field at once, so a control write reaches the core as one update and reads
// return a snapshot a few cycles old. The watchdog flag crosses straight into pclk, so STATUS shows
// a stopped reference without any ref_ck edge.
//
// | addr | register | bits  | field     | access | reset | meaning                                  |
// |------|----------|-------|-----------|--------|-------|------------------------------------------|
// | 0    | CTRL     | 0     | enable    | RW     | 1     | loop runs                                |
// |      |          | 2:1   | nsel      | RW     | 2     | 0, 1, 2 divide by 14, 15, 16; 3 ignored  |
// |      |          | 3     | start     | W1     | 0     | rerun the band search, reads 1 until the |
// |      |          |       |           |        |       | pulse has reached ref_ck                 |
// |      |          | 4     | inj_off   | RW     | 0     | injection forced off                     |
// |      |          | 5     | duty_en   | RW     | 1     | duty-cycle trim runs                     |
// |      |          | 6     | code_ovr  | RW     | 0     | codes from CODES and TRIM; setting it    |
// |      |          |       |           |        |       | copies the codes in use into both        |
// | 1    | STATUS   | 0     | lock      | RO     | 0     | core lock and reference running          |
// |      |          | 1     | lol       | W1C    | 0     | sticky loss of lock or stopped reference |
// |      |          | 2     | err       | RO     | 0     | no band fits                             |
// |      |          | 3     | cal_done  | RO     | 0     | sampling calibration finished            |
// |      |          | 5:4   | state     | RO     | 0     | core state                               |
// |      |          | 6     | duty_done | RO     | 0     | duty-cycle trim finished                 |
// |      |          | 7     | duty_err  | RO     | 0     | duty-cycle trim found no flip in range   |
// |      |          | 8     | cal_end   | RO     | 0     | calibration stopped at a trim end or at  |
// |      |          |       |           |        |       | its skip limit                           |
// |      |          | 9     | fall      | RO     | 0     | the loop sits on a falling x0 edge       |
// | 2    | CODES    | 8:0   | fine      | RW     | 0     | reads the codes in use, written only     |
// |      |          | 9     | fall      | RW     | 0     | while code_ovr is set; fall is the edge  |
// |      |          |       |           |        |       | polarity sent to pulsegen                |
// |      |          | 15:12 | band      | RW     | 0     |                                          |
// | 3    | TRIM     | 4:0   | dly       | RW     | 0     | reads the trims in use, written only     |
// |      |          | 11:8  | up        | RW     | 0     | while code_ovr is set                    |
// |      |          | 15:12 | dn        | RW     | 0     |                                          |
// | 4    | COUNT    | 10:0  | count     | RO     | 0     | last two-window divider sum              |
//
// Unlisted bits and addresses 5 to 7 read 0. Reads of STATUS, CODES, TRIM and COUNT show zero
// until the first snapshot has arrived from ref_ck.
module apb_regs (
    // APB, pclk domain
    input  logic        pclk,
    input  logic        presetn,
    input  logic [2:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // watchdog, div_ck domain
    input  logic        stopped,

    // core, ref_ck domain
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        core_lock,
    input  logic        core_lost,
    input  logic        core_err,
    input  logic        core_cal_done,
    input  logic        core_cal_end,
    input  logic        core_fall,
    input  logic [1:0]  core_state,
    input  logic [3:0]  core_band,
    input  logic [8:0]  core_fine,
    input  logic [4:0]  core_dly,
    input  logic [3:0]  core_up,
    input  logic [3:0]  core_dn,
    input  logic [10:0] core_count,
    // duty trim status, low where the port is left open
    input  logic        core_duty_done = 1'b0,
    input  logic        core_duty_err = 1'b0,
    output logic        enable,
    output logic [1:0]  nsel,
    output logic        start,
    output logic        inj_off,
    output logic        duty_en,
    output logic        code_ovr,
    output logic [3:0]  ovr_band,
    output logic [8:0]  ovr_fine,
    output logic        ovr_fall,
    output logic [4:0]  ovr_dly,
    output logic [3:0]  ovr_up,
    output logic [3:0]  ovr_dn
);

    typedef struct packed {
        logic       enable;
        logic [1:0] nsel;
        logic       start;
        logic       inj_off;
        logic       duty_en;
        logic       code_ovr;
        logic [3:0] band;
        logic [8:0] fine;
        logic       fall;
        logic [4:0] dly;
        logic [3:0] up;
        logic [3:0] dn;
    } control_t;

    typedef struct packed {
        logic        lost;
        logic        lock;
        logic        err;
        logic        cal_done;
        logic        cal_end;
        logic        fall;
        logic [1:0]  state;
        logic        duty_done;
        logic        duty_err;
        logic [3:0]  band;
        logic [8:0]  fine;
        logic [4:0]  dly;
        logic [3:0]  up;
        logic [3:0]  dn;
        logic [10:0] count;
    } status_t;

    // enable, nsel = 2 (divide by 16) and duty_en set, override codes zero
    localparam control_t CONTROL_RESET = {1'b1, 2'd2, 1'b0, 1'b0, 1'b1, 1'b0, 4'd0, 9'd0, 1'b0,
                                          5'd0, 4'd0, 4'd0};

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] CODES = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] COUNT = 3'd4;

    // APB decode
    logic apb_write;
    logic apb_read;

    assign apb_write = psel && penable && pwrite;
    assign apb_read  = psel && !penable && !pwrite;

    // status from ref_ck
    // Both crossings work the same way. The sender copies its values into a hold register and
    // flips req. The receiver sees req through two flops, loads the hold register, which has been
    // still since req flipped, and returns req as ack. The sender takes its next copy once ack
    // matches, so a reset of either side is repaired by the next round. For timing, a hold
    // register's paths into the other domain need only arrive within one receiving cycle.
    status_t    status_hold;
    logic       status_req;
    logic       status_req_seen;
    logic       status_ack;
    status_t    status;
    logic       status_valid;
    logic       status_new;

    sync2 u_status_req (
        .ck   (pclk),
        .rst_n(presetn),
        .d    (status_req),
        .q    (status_req_seen)
    );

    assign status_new = status_req_seen != status_ack;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            status       <= '0;
            status_valid <= 1'b0;
            status_ack   <= 1'b0;
        end else if (status_new) begin
            status       <= status_hold;
            status_valid <= 1'b1;
            status_ack   <= status_req_seen;
        end
    end

    // watchdog flag
    logic stopped_seen;

    sync2 u_stopped (
        .ck   (pclk),
        .rst_n(presetn),
        .d    (stopped),
        .q    (stopped_seen)
    );

    // registers
    control_t   control;
    control_t   control_hold;
    logic       control_taken;
    logic       lol;
    logic       lol_set;
    logic       lol_clear;

    // status.lost flips on every loss-of-lock pulse from the core. The first snapshot after a
    // reset only initialises our copy.
    assign lol_set   = stopped_seen || (status_new && status_valid && status_hold.lost != status.lost);
    assign lol_clear = apb_write && paddr == STATUS && pwdata[1];

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            control <= CONTROL_RESET;
            lol     <= 1'b0;
        end else begin
            if (lol_set)
                lol <= 1'b1;
            else if (lol_clear)
                lol <= 1'b0;

            // start is cleared once it has gone into the hold register
            if (control_taken)
                control.start <= 1'b0;

            if (apb_write) begin
                case (paddr)
                    CTRL: begin
                        control.enable <= pwdata[0];
                        if (pwdata[2:1] != 2'd3)
                            control.nsel <= pwdata[2:1];
                        if (pwdata[3])
                            control.start <= 1'b1;
                        control.inj_off  <= pwdata[4];
                        control.duty_en  <= pwdata[5];
                        control.code_ovr <= pwdata[6];
                        if (pwdata[6] && !control.code_ovr) begin
                            control.band <= status.band;
                            control.fine <= status.fine;
                            control.fall <= status.fall;
                            control.dly  <= status.dly;
                            control.up   <= status.up;
                            control.dn   <= status.dn;
                        end
                    end
                    CODES: begin
                        if (control.code_ovr) begin
                            control.fine <= pwdata[8:0];
                            control.fall <= pwdata[9];
                            control.band <= pwdata[15:12];
                        end
                    end
                    TRIM: begin
                        if (control.code_ovr) begin
                            control.dly <= pwdata[4:0];
                            control.up  <= pwdata[11:8];
                            control.dn  <= pwdata[15:12];
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // control to ref_ck
    logic     control_req;
    logic     control_ack;
    logic     control_ack_seen;

    sync2 u_control_ack (
        .ck   (pclk),
        .rst_n(presetn),
        .d    (control_ack),
        .q    (control_ack_seen)
    );

    assign control_taken = control_req == control_ack_seen;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            control_hold <= CONTROL_RESET;
            control_req  <= 1'b0;
        end else if (control_taken) begin
            control_hold <= control;
            control_req  <= !control_req;
        end
    end

    // read
    logic        start_pending;
    logic [15:0] ctrl_word;
    logic [15:0] status_word;
    logic [15:0] codes_word;
    logic [15:0] trim_word;
    logic [15:0] count_word;
    logic [15:0] read_data;

    assign start_pending = control.start || (!control_taken && control_hold.start);

    assign ctrl_word   = {9'd0, control.code_ovr, control.duty_en, control.inj_off, start_pending,
                          control.nsel, control.enable};
    assign status_word = {6'd0, status.fall, status.cal_end, status.duty_err, status.duty_done, status.state,
                          status.cal_done, status.err, lol, status.lock && !stopped_seen};
    assign codes_word  = {status.band, 2'd0, status.fall, status.fine};
    assign trim_word   = {status.dn, status.up, 3'd0, status.dly};
    assign count_word  = {5'd0, status.count};

    always_comb begin
        case (paddr)
            CTRL:    read_data = ctrl_word;
            STATUS:  read_data = status_word;
            CODES:   read_data = codes_word;
            TRIM:    read_data = trim_word;
            COUNT:   read_data = count_word;
            default: read_data = '0;
        endcase
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn)
            prdata <= '0;
        else
            prdata <= apb_read ? read_data : '0;
    end

    // control from pclk
    logic     control_req_seen;
    control_t control_core;

    sync2 u_control_req (
        .ck   (ref_ck),
        .rst_n(rst_n),
        .d    (control_req),
        .q    (control_req_seen)
    );

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            control_core <= CONTROL_RESET;
            control_ack  <= 1'b0;
        end else begin
            control_core.start <= 1'b0;
            if (control_req_seen != control_ack) begin
                control_core <= control_hold;
                control_ack  <= control_req_seen;
            end
        end
    end

    assign enable   = control_core.enable;
    assign nsel     = control_core.nsel;
    assign start    = control_core.start;
    assign inj_off  = control_core.inj_off;
    assign duty_en  = control_core.duty_en;
    assign code_ovr = control_core.code_ovr;
    assign ovr_band = control_core.band;
    assign ovr_fine = control_core.fine;
    assign ovr_fall = control_core.fall;
    assign ovr_dly  = control_core.dly;
    assign ovr_up   = control_core.up;
    assign ovr_dn   = control_core.dn;

    // status to pclk
    logic lost_toggle;
    logic status_ack_seen;

    sync2 u_status_ack (
        .ck   (ref_ck),
        .rst_n(rst_n),
        .d    (status_ack),
        .q    (status_ack_seen)
    );

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            lost_toggle <= 1'b0;
            status_hold <= '0;
            status_req  <= 1'b0;
        end else begin
            if (core_lost)
                lost_toggle <= !lost_toggle;
            if (status_req == status_ack_seen) begin
                status_hold <= {lost_toggle, core_lock, core_err, core_cal_done, core_cal_end, core_fall,
                                core_state, core_duty_done, core_duty_err, core_band, core_fine,
                                core_dly, core_up, core_dn, core_count};
                status_req <= !status_req;
            end
        end
    end

endmodule
