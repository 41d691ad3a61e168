// ----------------------------------------------------------------------------
//  divider.sv    divide-by-32 chain with Johnson phases
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_divider
  import snib_params::*;
(
  input  logic       vco,
  input  real        ring_hz,
  output logic [3:0] ph,
  output logic       fb,
  output logic       half
);

  logic       quarter = 1'b0;
  logic [3:0] state   = 4'b0000;
  logic       ring    = 1'b0;

  initial begin
    half = 1'b0;
    ph   = 4'b0000;
  end

  // A running ring replaces the CML stages' output, as cml2cmos would
  // oscillate on its own with a stalled VCO.
  always begin
    wait (ring_hz > 0.0);
    #(0.5e9 / ring_hz);
    if (ring_hz > 0.0) ring = ~ring;
  end

  wire chain = (ring_hz > 0.0) ? ring : half;

  // div2_cml, div2_tspc, div8
  always @(posedge vco)     half    <= ~half;
  always @(posedge chain)   quarter <= ~quarter;
  always @(posedge quarter) state   <= {state[2:0], ~state[3]};

  always @(state) ph <= #(DIV_DELAY * 1e9) state;
  assign fb = ph[3];

endmodule
