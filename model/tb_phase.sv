// ----------------------------------------------------------------------------
//  tb_phase.sv    phase step of the model at fixed codes
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_phase;
  import snib_params::*;

  localparam real PERIOD = 1.0 / FREF;
  localparam real FIRST  = 0.5 * PERIOD;

  logic       ref_in = 1'b0;
  logic       en     = 1'b0;
  logic [3:0] band;
  logic [3:0] trim;
  real        vctrl_start;
  real        step;
  real        stop;
  int         band_code;
  int         trim_code;
  int         pump = 1;

  logic       clk_ref, fb, vco;
  logic [3:0] ph;
  real        vctrl;

  snib_analog u_analog (
    .ref_in  (ref_in),
    .band    (band),
    .trim    (trim),
    .cal_lo  (1'b0),
    .cal_mid (1'b0),
    .cal_hi  (1'b0),
    .cp_en   (pump != 0),
    .en      (en),
    .v_start (vctrl_start),
    .ring_hz (0.0),
    .clk_ref (clk_ref),
    .fb      (fb),
    .ph      (ph),
    .vco     (vco),
    .vctrl   (vctrl)
  );

  // run settings
  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("vctrl=%f", vctrl_start) || !$value$plusargs("step=%f", step)
        || !$value$plusargs("stop=%f", stop)) begin
      $display("ASSERT 0 tb_phase: missing plusarg");
      $finish;
    end
    void'($value$plusargs("pump=%d", pump));
    band = band_code;
    trim = trim_code;
  end

  // The divider starts one VCO edge before fb rises, and the VCO's first
  // edge comes at enable, so the first fb edge lands at FIRST exactly.
  initial begin
    u_analog.u_divider.state = 4'b0111;
    #((FIRST - DIV_DELAY) * 1e9);
    en = 1'b1;
  end

  initial begin
    #((FIRST - step) * 1e9);
    forever begin
      ref_in = 1'b1;
      #(0.5 * PERIOD * 1e9);
      ref_in = 1'b0;
      #(0.5 * PERIOD * 1e9);
    end
  end

  // edge log
  always @(posedge clk_ref) $display("ref %.15e", $realtime * 1e-9);
  always @(posedge fb)      $display("fb %.15e", $realtime * 1e-9);

  // stop once the settings are read
  initial begin
    #0;
    #(stop * 1e9);
    $display("failures = %0d", u_analog.failures);
    $display("done");
    $finish;
  end

endmodule
