// ----------------------------------------------------------------------------
//  ctrl_tb.sv    snib_ctrl around an ideal VCO and divider
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // ------------------------------------------------------------------------
    //  Controls from plusargs
    // ------------------------------------------------------------------------

    real    f_top        = 3.45e9;    // band 0 at V_mid, Hz
    real    f_step       = 33.3e6;    // band step, Hz
    real    kvco         = 95.0e6;    // slope at trim code 8, Hz/V
    real    unit_gain    = 0.04;      // slope added by one trim unit
    real    ring_hz      = 0.0;       // divider clocked by a free ring when set
    real    stop_ref_us  = -1.0;
    real    start_ref_us = -1.0;
    real    run_us       = 60.0;
    integer stall        = 0;
    integer no_ref       = 0;
    integer registers    = 0;

    // ------------------------------------------------------------------------
    //  DUT
    // ------------------------------------------------------------------------

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb;
    logic [3:0] ph      = 4'b0000;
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

    snib_ctrl dut (.*);

    assign fb = ph[3];

    // ------------------------------------------------------------------------
    //  Reference
    // ------------------------------------------------------------------------

    logic ref_on = 1'b1;

    initial begin
        #2.0;
        forever begin
            if (ref_on) begin
                clk_ref = 1'b1;
                #5.0;
                clk_ref = 1'b0;
                #5.0;
            end else begin
                #10.0;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  VCO and div8
    // ------------------------------------------------------------------------

    real vctrl  = 0.85;
    real f_vco  = 0.0;

    function automatic real frequency(input integer code_band, input integer code_trim, input real v);
        return f_top - code_band * f_step + kvco * (1.0 + unit_gain * (code_trim - 8)) * (v - 0.85);
    endfunction

    // The loop is ideal: with the pump on it settles the VCO on 3.2 GHz
    // whenever the band reaches it, else on the nearer end of the window.
    always @* begin
        if (cal_lo)
            vctrl = 0.45;
        else if (cal_hi)
            vctrl = 1.25;
        else if (cal_mid || !cp_en)
            vctrl = 0.85;
        else if (frequency(band, trim, 0.45) > 3.2e9)
            vctrl = 0.45;
        else if (frequency(band, trim, 1.25) < 3.2e9)
            vctrl = 1.25;
        else
            vctrl = 0.85 + (3.2e9 - frequency(band, trim, 0.85))
                    / (kvco * (1.0 + unit_gain * (trim - 8)));
        if (!en || stall)
            f_vco = 0.0;
        else if (ring_hz > 0.0)
            f_vco = ring_hz;
        else
            f_vco = frequency(band, trim, vctrl);
    end

    realtime next_step = 0.3;

    initial begin
        forever begin
            if (f_vco > 0.0) begin
                next_step = next_step + 4.0e9 / f_vco;
                if (next_step > $realtime)
                    #(next_step - $realtime);
                ph = {ph[2:0], ~ph[3]};
            end else begin
                #1.0;
                next_step = $realtime + 0.3;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Serial port
    // ------------------------------------------------------------------------

    task automatic frame(input integer bits, input logic [15:0] word, output logic [7:0] data);
        data = '0;
        reg_csn = 1'b0;
        #100;
        for (int i = 15; i > 15 - bits; i--) begin
            reg_mosi = word[i];
            #50;
            reg_sclk = 1'b1;
            if (i < 8)
                data = {data[6:0], reg_miso};
            #50;
            reg_sclk = 1'b0;
        end
        #100;
        reg_csn = 1'b1;
        #200;
    endtask

    task automatic write_register(input integer address, input integer value);
        logic [7:0] ignored;
        frame(16, {1'b1, 3'(address), 4'b0, 8'(value)}, ignored);
    endtask

    task automatic read_register(input integer address, output logic [7:0] value);
        frame(16, {1'b0, 3'(address), 12'b0}, value);
    endtask

    // ------------------------------------------------------------------------
    //  Scenario
    // ------------------------------------------------------------------------

    realtime lock_at = -1.0;

    always @(posedge lock)
        if (lock_at < 0.0)
            lock_at = $realtime;

    initial begin
        void'($value$plusargs("f_top=%f", f_top));
        void'($value$plusargs("f_step=%f", f_step));
        void'($value$plusargs("kvco=%f", kvco));
        void'($value$plusargs("ring_hz=%f", ring_hz));
        void'($value$plusargs("stop_ref_us=%f", stop_ref_us));
        void'($value$plusargs("start_ref_us=%f", start_ref_us));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("stall=%d", stall));
        void'($value$plusargs("no_ref=%d", no_ref));
        void'($value$plusargs("registers=%d", registers));
        if (no_ref)
            ref_on = 1'b0;
        #1;
        rst_n = 1'b0;
        #50;
        rst_n = 1'b1;
    end

    initial begin
        if (stop_ref_us > 0.0) begin
            #(stop_ref_us * 1000.0);
            ref_on = 1'b0;
            #300;
            $display("stopped lock = %0d cp_en = %0d cal_mid = %0d cal_lo = %0d cal_hi = %0d",
                     lock, cp_en, cal_mid, cal_lo, cal_hi);
        end
    end

    initial begin
        if (start_ref_us > 0.0) begin
            #(start_ref_us * 1000.0);
            lock_at = -1.0;
            ref_on  = 1'b1;
        end
    end

    initial begin
        #(run_us * 1000.0);
        $display("lock = %0d", lock);
        $display("lock_time_us = %.3f", lock_at < 0.0 ? -1.0 : lock_at / 1000.0);
        $display("band = %0d", band);
        $display("trim = %0d", trim);
        $display("cal_fail = %0d", dut.cal_fail);
        $display("cal_done = %0d", dut.cal_done);
        $display("n_lo = %0d", dut.n_lo);
        $display("n_hi = %0d", dut.n_hi);
        $display("en = %0d cp_en = %0d cal_lo = %0d cal_mid = %0d cal_hi = %0d",
                 en, cp_en, cal_lo, cal_mid, cal_hi);
        $display("unknown = %0d", (^{reg_miso, band, trim, cal_lo, cal_mid, cal_hi, cp_en, en, lock}) === 1'bx);
        $finish(0);
    end

endmodule
