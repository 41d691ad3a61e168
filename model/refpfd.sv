// ----------------------------------------------------------------------------
//  refpfd.sv    reference buffer and phase-frequency detector
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_refpfd
  import snib_params::*;
(
  input  logic ref_in,
  input  logic fb,
  output logic clk_ref,
  output logic up,
  output logic dn
);

  // The measured static offset is placed as a delay on one input, less the
  // part that the pump's own current mismatch already gives through the
  // reset pulse.
  localparam real SKEW = PUMP_OFFSET - PFD_RESET * (PUMP_I_DN / PUMP_I_UP - 1.0);

  logic ref_seen = 1'b0;
  logic fb_seen  = 1'b0;
  logic clear    = 1'b0;

  assign clk_ref = ref_in;

  // input skew
  always @(ref_in) ref_seen <= #((SKEW > 0.0 ? SKEW : 0.0) * 1e9) ref_in;
  always @(fb)     fb_seen  <= #((SKEW < 0.0 ? -SKEW : 0.0) * 1e9) fb;

  // flip-flops with delayed reset
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_seen or posedge clear)
    if (clear) up <= 1'b0;
    else       up <= 1'b1;

  always @(posedge fb_seen or posedge clear)
    if (clear) dn <= 1'b0;
    else       dn <= 1'b1;

  always @(up or dn) clear <= #(PFD_RESET * 1e9) (up & dn);

endmodule
