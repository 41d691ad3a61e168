// ----------------------------------------------------------------------------
//  analog.sv    analog blocks of Snib around the controller
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_analog
  import snib_params::*;
#(
  parameter bit FINE = 1
)
(
  input  logic       ref_in,
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  logic       cal_lo,
  input  logic       cal_mid,
  input  logic       cal_hi,
  input  logic       cp_en,
  input  logic       en,
  input  real        v_start,
  input  real        ring_hz,
  output logic       clk_ref,
  output logic       fb,
  output logic [3:0] ph,
  output logic       vco,
  output real        vctrl
);

  logic up, dn;
  real  i_cp;
  real  v_pump;
  real  v_slope;
  real  v_bend;
  real  t_sample;
  logic refresh;
  logic half;
  int   failures = 0;

  // ----------------------------------------------------------------------------
  //  Blocks
  // ----------------------------------------------------------------------------

  // The filter is sampled at every VCO cycle with FINE set, and otherwise
  // at every Johnson step, which runs about twice as fast and moves the
  // response to a 0.5 ns step by up to 2 ps.

  snib_refpfd u_refpfd (
    .ref_in  (ref_in),
    .fb      (fb),
    .clk_ref (clk_ref),
    .up      (up),
    .dn      (dn)
  );

  snib_pump u_pump (
    .up    (up),
    .dn    (dn),
    .cp_en (cp_en),
    .i_out (i_cp)
  );

  snib_filter u_filter (
    .i_cp     (i_cp),
    .cal_lo   (cal_lo),
    .cal_mid  (cal_mid),
    .cal_hi   (cal_hi),
    .sample   (FINE ? half : ^ph),
    .refresh  (refresh),
    .v_start  (v_start),
    .vctrl    (vctrl),
    .v_slope  (v_slope),
    .v_bend   (v_bend),
    .t_sample (t_sample),
    .v_pump   (v_pump)
  );

  snib_vco u_vco (
    .en       (en),
    .band     (band),
    .trim     (trim),
    .vctrl    (vctrl),
    .v_slope  (v_slope),
    .v_bend   (v_bend),
    .t_sample (t_sample),
    .out      (vco),
    .refresh  (refresh)
  );

  snib_divider u_divider (
    .vco     (vco),
    .ring_hz (ring_hz),
    .ph      (ph),
    .fb      (fb),
    .half    (half)
  );

  // ----------------------------------------------------------------------------
  //  Assertions
  // ----------------------------------------------------------------------------

  task automatic fail(input string message);
    failures++;
    $display("ASSERT %0t %s", $realtime, message);
  endtask

  // control voltage inside the rails
  always @(vctrl or v_pump)
    if (vctrl < 0.0 || vctrl > VDD || v_pump < 0.0 || v_pump > VDD)
      fail($sformatf("vctrl %.4f V, pump node %.4f V, outside 0 to %.2f V", vctrl, v_pump, VDD));

  // Known codes while enabled. Icarus 13 gets $isunknown of a
  // concatenation wrong, so unknown bits are found by reduction.
  always @(en or band or trim or cp_en or cal_lo or cal_mid or cal_hi) begin
    #0;
    if (en === 1'b1 && ((^{band, trim, cp_en, cal_lo, cal_mid, cal_hi}) === 1'bx))
      fail($sformatf("unknown control while enabled (en %b): band %b trim %b cp_en %b cal %b%b%b", en,
                     band, trim, cp_en, cal_lo, cal_mid, cal_hi));
    if (cal_lo === 1'b1 && cal_hi === 1'b1)
      fail("clamp to V_lo and V_hi at once");
  end

  always @(posedge clk_ref)
    if ($realtime > 0 && (en ^ 1'b0) === 1'bx)
      fail("unknown en");

  // The ratio is counted against the divider's own state before its output
  // delay, and only over fb periods with the VCO running throughout,
  // because starting, stopping or a ring breaks the count.
  int  cycles = 0;
  bit  whole  = 0;

  always @(posedge vco) cycles++;

  always @(negedge en) whole = 0;

  always @(posedge u_divider.state[3]) begin
    if (whole && en === 1'b1 && ring_hz == 0.0 && cycles != DIVIDE)
      fail($sformatf("%0d VCO cycles in one fb cycle", cycles));
    whole  = (en === 1'b1 && ring_hz == 0.0);
    cycles = 0;
  end

endmodule
