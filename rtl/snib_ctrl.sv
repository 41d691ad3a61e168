// ----------------------------------------------------------------------------
//  snib_ctrl.sv    Snib calibration and lock controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [3:0] ph,
    input  logic       reg_sclk,
    input  logic       reg_csn,
    input  logic       reg_mosi,
    output logic       reg_miso,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic       cal_lo,
    output logic       cal_mid,
    output logic       cal_hi,
    output logic       cp_en,
    output logic       en,
    output logic       lock
);

    localparam int FINE_BITS  = 14;
    localparam int COUNT_BITS = 10;

    logic                  ref_rst_n;
    logic                  ref_toggle;
    logic                  ref_ack;
    logic                  count_run;
    logic [COUNT_BITS-1:0] count_gray;
    logic [COUNT_BITS-1:0] gray_synced;
    logic [COUNT_BITS-1:0] coarse_binary;
    logic [COUNT_BITS-1:0] coarse_now;
    logic                  count_idle;
    logic                  count_clk;
    logic                  lost_event;
    logic                  lost_seen;
    logic                  ref_lost;
    logic                  restart;

    logic                  fine_clear;
    logic                  fine_enable;
    logic [FINE_BITS-1:0]  fine;
    logic                  slip;

    logic                  trim_start;
    logic [FINE_BITS-1:0]  n_lo;
    logic [FINE_BITS-1:0]  n_hi;
    logic                  trim_done;
    logic                  trim_no_span;
    logic                  trim_move_up;
    logic                  trim_move_down;
    logic                  trim_fail;
    logic                  trim_thin;
    logic [5:0]            trim_margin;
    logic [3:0]            trim_code;

    logic                  start;
    logic                  manual;
    logic                  auto_recal;
    logic [3:0]            band_reg;
    logic [3:0]            trim_reg;
    logic [3:0]            band_cal;
    logic [3:0]            trim_cal;
    logic                  lo_cal;
    logic                  mid_cal;
    logic                  hi_cal;
    logic                  pump_cal;
    logic                  lock_cal;
    logic                  cal_done;
    logic                  cal_fail;
    logic                  lol_set;
    logic [15:0]           count;
    logic [7:0]            kmeas;

    // ------------------------------------------------------------------------
    //  Reference domain reset
    // ------------------------------------------------------------------------

    // Without clk_ref the release never happens, so the controller stays
    // in reset with lock low.
    snib_reset_sync u_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

    // ------------------------------------------------------------------------
    //  fb domain
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    snib_fb_domain #(.COUNT_BITS(COUNT_BITS)) u_fb (
        .fb         (fb),
        .rst_n      (rst_n),
        .count_run  (count_run),
        .ref_toggle (ref_toggle),
        .ref_ack    (ref_ack),
        .count_gray (count_gray),
        .lost_event (lost_event),
        .ref_lost   (ref_lost)
    );

    snib_sync u_event_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(lost_event), .q(lost_seen));

    // The count is read only while the fb counter stands still, so its
    // synchroniser is clocked only outside the counting windows.
    snib_clock_gate u_count_gate (.clk(clk_ref), .enable(count_idle), .gated_clk(count_clk));

    snib_sync #(.WIDTH(COUNT_BITS)) u_count_sync (
        .clk   (count_clk),
        .rst_n (ref_rst_n),
        .d     (count_gray),
        .q     (gray_synced)
    );

    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign coarse_binary[i] = ^gray_synced[COUNT_BITS-1:i];
    end

    always_ff @(posedge count_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            coarse_now <= '0;
        else
            coarse_now <= coarse_binary;
    end

    // restart after a watchdog event
    assign restart = lost_seen != ref_ack;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_ack <= 1'b0;
        else
            ref_ack <= lost_seen;
    end

    // ------------------------------------------------------------------------
    //  Measurement and trim
    // ------------------------------------------------------------------------

    snib_phase #(.FINE_BITS(FINE_BITS)) u_phase (
        .clk    (clk_ref),
        .rst_n  (ref_rst_n),
        .ph     (ph),
        .clear  (fine_clear),
        .enable (fine_enable),
        .fine   (fine),
        .slip   (slip)
    );

    snib_trim #(.COUNT_BITS(FINE_BITS)) u_trim (
        .clk       (clk_ref),
        .rst_n     (ref_rst_n),
        .start     (trim_start),
        .n_lo      (n_lo),
        .n_hi      (n_hi),
        .c0        (4'd8),
        .done      (trim_done),
        .no_span   (trim_no_span),
        .move_up   (trim_move_up),
        .move_down (trim_move_down),
        .fail      (trim_fail),
        .thin      (trim_thin),
        .margin    (trim_margin),
        .code      (trim_code)
    );

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    snib_seq #(.FINE_BITS(FINE_BITS), .COUNT_BITS(COUNT_BITS)) u_seq (
        .clk            (clk_ref),
        .rst_n          (ref_rst_n),
        .start          (start),
        .manual         (manual),
        .auto_recal     (auto_recal),
        .restart        (restart),
        .fine           (fine),
        .slip           (slip),
        .coarse_now     (coarse_now),
        .fine_clear     (fine_clear),
        .fine_enable    (fine_enable),
        .count_run      (count_run),
        .trim_start     (trim_start),
        .n_lo           (n_lo),
        .n_hi           (n_hi),
        .trim_done      (trim_done),
        .trim_no_span   (trim_no_span),
        .trim_move_up   (trim_move_up),
        .trim_move_down (trim_move_down),
        .trim_fail      (trim_fail),
        .trim_thin      (trim_thin),
        .trim_margin    (trim_margin),
        .trim_code      (trim_code),
        .band           (band_cal),
        .trim           (trim_cal),
        .cal_lo         (lo_cal),
        .cal_mid        (mid_cal),
        .cal_hi         (hi_cal),
        .cp_en          (pump_cal),
        .en             (en),
        .lock           (lock_cal),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .lol_set        (lol_set),
        .count          (count),
        .kmeas          (kmeas),
        .count_idle     (count_idle)
    );

    // ------------------------------------------------------------------------
    //  Registers
    // ------------------------------------------------------------------------

    snib_regs u_regs (
        .clk        (clk_ref),
        .rst_n      (ref_rst_n),
        .reg_sclk   (reg_sclk),
        .reg_csn    (reg_csn),
        .reg_mosi   (reg_mosi),
        .reg_miso   (reg_miso),
        .lock       (lock),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail),
        .lol_set    (lol_set),
        .band_now   (band),
        .trim_now   (trim),
        .count      (count),
        .kmeas      (kmeas),
        .start      (start),
        .auto_recal (auto_recal),
        .manual     (manual),
        .band_reg   (band_reg),
        .trim_reg   (trim_reg)
    );

    // ------------------------------------------------------------------------
    //  Outputs
    // ------------------------------------------------------------------------

    // The watchdog acts on the outputs directly because the reference
    // domain is frozen while the reference is missing.
    assign band    = manual ? band_reg : band_cal;
    assign trim    = manual ? trim_reg : trim_cal;
    assign cal_lo  = lo_cal & ~ref_lost;
    assign cal_hi  = hi_cal & ~ref_lost;
    assign cal_mid = mid_cal | ref_lost;
    assign cp_en   = pump_cal & ~ref_lost;
    assign lock    = lock_cal & ~ref_lost;

endmodule
