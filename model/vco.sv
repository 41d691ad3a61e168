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
  input  real        v_slope,
  input  real        v_bend,
  input  real        t_sample,
  output logic       out,
  output logic       refresh
);

  real curve_v [0:15][0:CURVE_POINTS-1];
  real curve_f [0:15][0:CURVE_POINTS-1];
  real curve_s [0:15][0:CURVE_POINTS-1];
  int  points  [0:15];
  int  trim_at [0:15];
  real unit    [0:15];

  real frequency;
  real edge_time;
  real ahead;

  // band curves
  initial begin
    out     = 1'b0;
    refresh = 1'b0;
    for (int b = 0; b < 16; b++) begin
      points[b]  = curve_points(b);
      trim_at[b] = curve_trim(b);
      unit[b]    = unit_slope(b);
      for (int k = 0; k < CURVE_POINTS; k++) begin
        curve_v[b][k] = curve_vctrl(b, k);
        curve_f[b][k] = curve_freq(b, k);
      end
      for (int k = 0; k < points[b] - 1; k++)
        curve_s[b][k] = (curve_f[b][k + 1] - curve_f[b][k]) / (curve_v[b][k + 1] - curve_v[b][k]);
    end
  end

  // Linear between the measured points and extended along the end
  // segments. The search starts from the last segment used.
  int segment = 0;

  function real tune(input int b, input int t, input real v);
    if (segment > points[b] - 2) segment = points[b] - 2;
    while (segment > 0 && v < curve_v[b][segment]) segment--;
    while (segment < points[b] - 2 && v > curve_v[b][segment + 1]) segment++;
    return curve_f[b][segment] + curve_s[b][segment] * (v - curve_v[b][segment])
           + (t - trim_at[b]) * unit[b] * (v - V_MID);
  endfunction

  // A sample older than the divider's steps is renewed before use.
  task renew;
    refresh = ~refresh;
    #0;
  endtask

  // The first rising edge comes at enable. Each half period is timed from
  // the control voltage at its middle, extended from the filter's last
  // sample by its first two derivatives. Edges keep absolute times, so the
  // 1 fs grid does not accumulate.
  always begin
    wait (en === 1'b1 && (^{band, trim}) !== 1'bx);
    edge_time = $realtime * 1e-9;
    renew();
    frequency = tune(band, trim, vctrl);
    out = 1'b1;
    while (en === 1'b1 && (^{band, trim}) !== 1'bx) begin
      if (edge_time - t_sample > 2e-9) renew();
      ahead     = edge_time + 0.25 / frequency - t_sample;
      frequency = tune(band, trim, vctrl + ahead * (v_slope + 0.5 * ahead * v_bend));
      if (frequency < 1e8) begin
        $display("ASSERT %0t vco: frequency %g Hz at vctrl %g V", $realtime, frequency, vctrl);
        frequency = 1e8;
      end
      edge_time = edge_time + 0.5 / frequency;
      #((edge_time - $realtime * 1e-9) * 1e9);
      out = ~out;
    end
    out = 1'b0;
  end

endmodule
