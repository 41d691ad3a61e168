// ----------------------------------------------------------------------------
//  logic_reset_tb.sv    snib_ctrl outputs through and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       fb       = 1'b0;
    logic [3:0] ph       = 4'b0000;
    logic       reg_sclk = 1'b0;
    logic       reg_csn  = 1'b1;
    logic       reg_mosi = 1'b0;
    logic       reg_miso;
    logic [3:0] band;
    logic [3:0] trim;
    logic       cal_lo;
    logic       cal_mid;
    logic       cal_hi;
    logic       cp_en;
    logic       en;
    logic       lock;

    logic [8:0] unknown = '0;

    snib_ctrl dut (.*);

    always #5 clk_ref = ~clk_ref;

    task automatic sample(input string when);
        logic [8:0] now;
        now = {(^reg_miso) === 1'bx, (^band) === 1'bx, (^trim) === 1'bx, (^cal_lo) === 1'bx,
               (^cal_mid) === 1'bx, (^cal_hi) === 1'bx, (^cp_en) === 1'bx, (^en) === 1'bx,
               (^lock) === 1'bx};
        $display("%s: miso band trim cal_lo cal_mid cal_hi cp_en en lock unknown = %b", when, now);
        unknown = unknown | now;
    endtask

    // The divider is held still, as it is with en low.
    initial begin
        #1;
        rst_n = 1'b0;
        #200;
        sample("in reset");
        rst_n = 1'b1;
        #20;
        sample("at release");
        #2000;
        sample("after release");
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
