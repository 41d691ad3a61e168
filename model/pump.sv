// ----------------------------------------------------------------------------
//  pump.sv    charge pump output current
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_pump
  import snib_params::*;
(
  input  logic up,
  input  logic dn,
  input  logic cp_en,
  output real  i_out
);

  // An unknown enable gives no current here, and the top's assertions report it.
  always @* begin
    if (cp_en === 1'b1)
      i_out = (up === 1'b1 ? PUMP_I_UP : 0.0) - (dn === 1'b1 ? PUMP_I_DN : 0.0);
    else
      i_out = 0.0;
  end

endmodule
