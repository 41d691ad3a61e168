// ----------------------------------------------------------------------------
//  vco.sv    band-switched LC oscillator
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_vco
  import snib_params::*;
(
  input  logic       en,
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  real        vctrl,
  output logic       out
);

  real curve_v [0:15][0:CURVE_POINTS-1];
  real curve_f [0:15][0:CURVE_POINTS-1];
  int  points  [0:15];
  int  trim_at [0:15];
  real unit    [0:15];

  real frequency;
  real edge_time;
  real v_before;

  // band curves
  initial begin
    out = 1'b0;
    for (int b = 0; b < 16; b++) begin
      points[b]  = curve_points(b);
      trim_at[b] = curve_trim(b);
      unit[b]    = unit_slope(b);
      for (int k = 0; k < CURVE_POINTS; k++) begin
        curve_v[b][k] = curve_vctrl(b, k);
        curve_f[b][k] = curve_freq(b, k);
      end
    end
  end

  // Linear between the measured points and extended along the end segments.
  function automatic real tune(input int b, input int t, input real v);
    int k;
    real f;
    k = 0;
    while (k < points[b] - 2 && v > curve_v[b][k + 1]) k++;
    f = curve_f[b][k] + (curve_f[b][k + 1] - curve_f[b][k])
        * (v - curve_v[b][k]) / (curve_v[b][k + 1] - curve_v[b][k]);
    return f + (t - trim_at[b]) * unit[b] * (v - V_MID);
  endfunction

  // The first rising edge comes at enable. Each half period is timed from
  // the control voltage extrapolated to its middle, and edges keep absolute
  // times so that the 1 fs grid does not accumulate.
  always begin
    wait (en === 1'b1 && (^{band, trim}) !== 1'bx);
    edge_time = $realtime * 1e-9;
    v_before  = vctrl;
    out = 1'b1;
    #0;
    while (en === 1'b1 && (^{band, trim}) !== 1'bx) begin
      frequency = tune(band, trim, 1.5 * vctrl - 0.5 * v_before);
      if (frequency < 1e8) begin
        $display("ASSERT %0t vco: frequency %g Hz at vctrl %g V", $realtime, frequency, vctrl);
        frequency = 1e8;
      end
      v_before  = vctrl;
      edge_time = edge_time + 0.5 / frequency;
      #((edge_time - $realtime * 1e-9) * 1e9);
      out = ~out;
      // let the filter sample its state at this edge
      #0;
    end
    out = 1'b0;
  end

endmodule
