// ----------------------------------------------------------------------------
//  ctrl_tb.sv    snib_ctrl around an ideal VCO and divider
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // ------------------------------------------------------------------------
    //  Controls from plusargs
    // ------------------------------------------------------------------------

    real    f_top        = 3.455e9;   // band 0 at V_mid, Hz
    real    f_step       = 33.3e6;    // band step, Hz
    real    kvco         = 95.0e6;    // slope at trim code 8, Hz/V
    real    unit_gain    = 0.04;      // slope added by one trim unit
    real    bow          = 0.0;       // curvature, Hz/V^2
    real    ring_hz      = 0.0;       // divider clocked by a free ring when set
    real    stop_ref_us  = -1.0;
    real    start_ref_us = -1.0;
    real    run_us       = 60.0;
    integer stall        = 0;
    integer no_ref       = 0;
    string  scenario     = "run";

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
        return f_top - code_band * f_step + kvco * (1.0 + unit_gain * (code_trim - 8)) * (v - 0.85)
               + bow * (v - 0.85) * (v - 0.85);
    endfunction

    function automatic real settle(input integer code_band, input integer code_trim);
        real low;
        real high;
        low  = 0.45;
        high = 1.25;
        if (frequency(code_band, code_trim, low) > 3.2e9)
            return low;
        if (frequency(code_band, code_trim, high) < 3.2e9)
            return high;
        repeat (40) begin
            if (frequency(code_band, code_trim, 0.5 * (low + high)) < 3.2e9)
                low = 0.5 * (low + high);
            else
                high = 0.5 * (low + high);
        end
        return 0.5 * (low + high);
    endfunction

    // The loop is ideal: with the pump on it settles the VCO on 3.2 GHz
    // whenever the band reaches it, else on the nearer end of the window.
    always @(band, trim, cal_lo, cal_mid, cal_hi, cp_en, en, f_top) begin
        if (cal_lo)
            vctrl = 0.45;
        else if (cal_hi)
            vctrl = 1.25;
        else if (cal_mid || !cp_en)
            vctrl = 0.85;
        else
            vctrl = settle(band, trim);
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

    // the frame's first bit is word[15]; bits past 16 are sent as 0
    task automatic frame(input integer bits, input logic [15:0] word, output logic [7:0] data);
        logic [31:0] padded;
        padded = {word, 16'b0};
        data = '0;
        reg_csn = 1'b0;
        #100;
        for (int i = 31; i > 31 - bits; i--) begin
            reg_mosi = padded[i];
            #50;
            reg_sclk = 1'b1;
            if (i < 24 && i >= 16)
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

    realtime released   = 0.0;
    realtime lock_at    = -1.0;
    integer  lock_rises = 0;

    always @(posedge lock) begin
        lock_rises = lock_rises + 1;
        if (lock_at < 0.0)
            lock_at = $realtime;
    end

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
        void'($value$plusargs("bow=%f", bow));
        void'($value$plusargs("scenario=%s", scenario));
        if (no_ref)
            ref_on = 1'b0;
        #1;
        rst_n = 1'b0;
        #50;
        rst_n    = 1'b1;
        released = $realtime;
    end

    initial begin
        if (stop_ref_us > 0.0) begin
            #(stop_ref_us * 1000.0);
            ref_on = 1'b0;
            #300;
            $display("stopped_lock = %0d", lock);
            $display("stopped_cp_en = %0d", cp_en);
            $display("stopped_cal_mid = %0d", cal_mid);
            $display("stopped_cal_lo = %0d", cal_lo);
            $display("stopped_cal_hi = %0d", cal_hi);
        end
    end

    initial begin
        if (start_ref_us > 0.0) begin
            #(start_ref_us * 1000.0);
            lock_at  = -1.0;
            released = $realtime;
            ref_on   = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    //  Register sequence
    // ------------------------------------------------------------------------

    logic [7:0] value;

`ifndef GATES
    function automatic logic [31:0] register_state();
        return {dut.u_regs.auto_recal, dut.u_regs.manual, dut.u_regs.band_reg, dut.u_regs.trim_reg,
                dut.u_regs.loss_of_lock, dut.u_regs.count_high, 9'b0};
    endfunction
`endif

    task automatic show(input string name, input logic [7:0] data);
        $display("%s = %0d", name, data);
    endtask

    initial begin
        real drift_us;
        real drift_hz;
        drift_us = -1.0;
        drift_hz = 100.0e6;
        void'($value$plusargs("drift_us=%f", drift_us));
        void'($value$plusargs("drift_hz=%f", drift_hz));
        if (drift_us > 0.0) begin
            #(drift_us * 1000.0);
            f_top = f_top + drift_hz;
        end
    end

    initial begin
        if (scenario == "recal") begin
            #1000;
            write_register(0, 8'h02);
        end
    end

`ifndef GATES
    initial begin
        if (scenario == "registers") begin
            #1000;
            read_register(7, value);
            show("id", value);
            write_register(0, 8'h02);
            read_register(0, value);
            show("ctrl_written", value);

            // frames that must change nothing
            $display("state_before = %0d", register_state());
            frame(12, {1'b1, 3'd0, 4'b0, 8'h05}, value);
            frame(15, {1'b1, 3'd2, 4'b0, 8'h03}, value);
            frame(1, {1'b1, 15'b0}, value);
            frame(17, {1'b1, 3'd0, 4'b0, 8'h05}, value);
            write_register(1, 8'hff);
            write_register(4, 8'h00);
            write_register(5, 8'hff);
            write_register(6, 8'h55);
            write_register(7, 8'h00);
            $display("state_after = %0d", register_state());
            read_register(7, value);
            show("id_after", value);
            read_register(1, value);
            show("status_early", value);

            // after the automatic calibration
            #(40000.0 - $realtime);
            read_register(1, value);
            show("status_locked", value);
            read_register(2, value);
            show("band_read", value);
            $display("band_out = %0d", band);
            read_register(3, value);
            show("trim_read", value);
            $display("trim_out = %0d", trim);
            read_register(6, value);
            show("kmeas", value);
            $display("kmeas_expected = %0d", dut.n_hi - dut.n_lo);
            read_register(4, value);
            show("count_low", value);
            read_register(5, value);
            show("count_high", value);

            // manual codes
            write_register(2, 8'd8);
            write_register(3, 8'd9);
            write_register(0, 8'h04);
            $display("manual_band = %0d", band);
            $display("manual_trim = %0d", trim);
            read_register(2, value);
            show("manual_band_read", value);

            // loss of lock, sticky until read
            write_register(2, 8'd2);
            #3000;
            frame(12, {1'b0, 3'd1, 12'b0}, value);
            frame(17, {1'b0, 3'd1, 12'b0}, value);
            read_register(1, value);
            show("status_lost", value);
            read_register(1, value);
            show("status_reread", value);
            write_register(2, 8'd8);
            #4000;
            read_register(1, value);
            show("status_relocked", value);

            // manual calibration from start
            write_register(3, 8'd10);
            write_register(0, 8'h05);
            #500;
            $display("restart_lock = %0d", lock);
            $display("restart_cp_en = %0d", cp_en);
            #10000;
            read_register(1, value);
            show("status_manual", value);
            $display("manual_trim_final = %0d", trim);
        end
    end
`endif

    initial begin
        #(run_us * 1000.0);
        $display("lock = %0d", lock);
        $display("lock_time_us = %.3f", lock_at < 0.0 ? -1.0 : (lock_at - released) / 1000.0);
        $display("band = %0d", band);
        $display("trim = %0d", trim);
        $display("lock_rises = %0d", lock_rises);
`ifndef GATES
        $display("cal_fail = %0d", dut.cal_fail);
        $display("cal_done = %0d", dut.cal_done);
        $display("loss_of_lock = %0d", dut.u_regs.loss_of_lock);
        $display("n_lo = %0d", dut.n_lo);
        $display("n_hi = %0d", dut.n_hi);
`endif
        $display("en = %0d", en);
        $display("cp_en = %0d", cp_en);
        $display("cal_lo = %0d", cal_lo);
        $display("cal_mid = %0d", cal_mid);
        $display("cal_hi = %0d", cal_hi);
        $display("unknown = %0d", (^{reg_miso, band, trim, cal_lo, cal_mid, cal_hi, cp_en, en, lock}) === 1'bx);
        $finish(0);
    end

endmodule
