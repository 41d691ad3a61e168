// ----------------------------------------------------------------------------
//  snib_fb_domain.sv    fb cycle counter and reference watchdog
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_fb_domain #(
    parameter int COUNT_BITS = 10,
    parameter int WATCHDOG   = 16
) (
    input  logic                  fb,
    input  logic                  rst_n,
    input  logic                  count_run,
    input  logic                  ref_toggle,
    input  logic                  ref_ack,
    output logic [COUNT_BITS-1:0] count_gray,
    output logic                  lost_event,
    output logic                  ref_lost
);

    logic                  fb_rst_n;
    logic                  run;
    logic                  toggle;
    logic                  ack;
    logic                  toggle_last;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic                  count_clk;
    logic [4:0]            idle;
    logic [4:0]            idle_next;
    logic                  lost;
    logic                  lost_next;
    logic                  event_next;

    snib_reset_sync u_reset (.clk(fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    snib_sync #(.WIDTH(3)) u_sync (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .d     ({count_run, ref_toggle, ref_ack}),
        .q     ({run, toggle, ack})
    );

    // The cycle counter is held in Gray code, so the reference domain never
    // samples more than one changing bit, and is clocked only while it runs.
    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign count[i] = ^count_gray[COUNT_BITS-1:i];
    end

    assign count_next = count + 1'b1;

    snib_clock_gate u_gate (.clk(fb), .enable(run), .gated_clk(count_clk));

    always_ff @(posedge count_clk or negedge fb_rst_n) begin
        if (!fb_rst_n)
            count_gray <= '0;
        else
            count_gray <= count_next ^ (count_next >> 1);
    end

    // reference watchdog
    always_comb begin
        if (toggle != toggle_last)
            idle_next = '0;
        else if (idle == 5'(WATCHDOG))
            idle_next = idle;
        else
            idle_next = idle + 1'b1;
    end

    assign lost_next  = (idle_next == 5'(WATCHDOG));
    assign event_next = lost_event ^ (lost_next & ~lost);

    // The clamp is held until the reference domain acknowledges the event,
    // so the outputs never fall back to their old values in between.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_last <= 1'b0;
            idle        <= '0;
            lost        <= 1'b0;
            lost_event  <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_last <= toggle;
            idle        <= idle_next;
            lost        <= lost_next;
            lost_event  <= event_next;
            ref_lost    <= lost_next | (event_next != ack);
        end
    end

endmodule
