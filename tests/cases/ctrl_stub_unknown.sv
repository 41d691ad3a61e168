// ----------------------------------------------------------------------------
//  ctrl_stub_unknown.sv    snib_ctrl ports with three outputs left unknown
// ----------------------------------------------------------------------------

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

    // lock always, band only in reset, en only after release
    assign lock     = 1'bx;
    assign band     = rst_n ? 4'd8 : 4'b10x0;
    assign en       = rst_n ? 1'bx : 1'b0;
    assign trim     = 4'd8;
    assign reg_miso = 1'b0;
    assign cal_lo   = 1'b0;
    assign cal_mid  = 1'b1;
    assign cal_hi   = 1'b0;
    assign cp_en    = 1'b0;

endmodule
