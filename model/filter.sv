// ----------------------------------------------------------------------------
//  filter.sv    loop filter with clamp buffer
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_filter
  import snib_params::*;
(
  input  real  i_cp,
  input  logic cal_lo,
  input  logic cal_mid,
  input  logic cal_hi,
  input  logic sample,
  input  logic refresh,
  input  real  v_start,
  output real  vctrl,
  output real  v_slope,
  output real  v_bend,
  output real  t_sample,
  output real  v_pump
);

  // The network is linear and its inputs are constant between events, so
  // the state is advanced exactly in its modes (x = V z, z = W x). Mode
  // set 0 is the free filter (one mode integrates charge), set 1 is the
  // clamp buffer driving the pump node and C1's top through its output
  // resistance, which ties the two and shares their charge on entry.

  real lambda [0:1][0:2];
  real vec    [0:1][0:2][0:2];
  real inv    [0:1][0:2][0:2];
  real gain   [0:1][0:2][0:1];

  real x     [0:2];
  real trial [0:2];
  real t_last;
  real i_now;
  real v_clamp;
  int  set;
  int  pinned = 0;
  bit  ready = 0;

  // mode tables
  initial begin
    for (int s = 0; s < 2; s++)
      for (int m = 0; m < 3; m++) begin
        lambda[s][m] = filter_lambda(s, m);
        for (int k = 0; k < 3; k++) begin
          vec[s][k][m] = filter_vec(s, k, m);
          inv[s][m][k] = filter_inv(s, m, k);
        end
        gain[s][m][0] = filter_gain(s, m, 0);
        gain[s][m][1] = filter_gain(s, m, 1);
      end
  end

  // modal step of the free or clamped filter into trial
  task propagate(input real dt);
    real z0, z1, z2;
    z0 = inv[set][0][0] * x[0] + inv[set][0][1] * x[1] + inv[set][0][2] * x[2];
    z1 = inv[set][1][0] * x[0] + inv[set][1][1] * x[1] + inv[set][1][2] * x[2];
    z2 = inv[set][2][0] * x[0] + inv[set][2][1] * x[1] + inv[set][2][2] * x[2];
    z0 = step(0, z0, dt);
    z1 = step(1, z1, dt);
    z2 = step(2, z2, dt);
    trial[0] = vec[set][0][0] * z0 + vec[set][0][1] * z1 + vec[set][0][2] * z2;
    trial[1] = vec[set][1][0] * z0 + vec[set][1][1] * z1 + vec[set][1][2] * z2;
    trial[2] = vec[set][2][0] * z0 + vec[set][2][1] * z1 + vec[set][2][2] * z2;
  endtask

  function real step(input int m, input real z, input real dt);
    real g, rest;
    g = gain[set][m][0] * i_now + gain[set][m][1] * v_clamp;
    if (lambda[set][m] == 0.0) return z + g * dt;
    rest = -g / lambda[set][m];
    return rest + (z - rest) * (lambda[set][m] * dt < -700.0 ? 0.0 : $exp(lambda[set][m] * dt));
  endfunction

  // The pump cannot drive its node past a rail. While it pushes into one,
  // the node stays there and C1 and C3 relax towards it through R1 and R3.
  function bit beyond(input real v);
    return (i_now < 0.0 && v < 0.0) || (i_now > 0.0 && v > VDD);
  endfunction

  task advance(input real t);
    real dt, low, high, middle, rail;
    dt = t - t_last;
    if (dt <= 0.0) return;
    if (pinned == 0) begin
      propagate(dt);
      if (set == 0 && beyond(trial[1])) begin
        low  = 0.0;
        high = dt;
        for (int n = 0; n < 40; n++) begin
          middle = 0.5 * (low + high);
          propagate(middle);
          if (beyond(trial[1])) high = middle;
          else              low  = middle;
        end
        propagate(low);
        for (int k = 0; k < 3; k++) x[k] = trial[k];
        pinned = (i_now < 0.0) ? -1 : 1;
        dt     = dt - low;
      end
      else
        for (int k = 0; k < 3; k++) x[k] = trial[k];
    end
    if (pinned != 0) begin
      rail = (pinned < 0) ? 0.0 : VDD;
      x[0] = rail + (x[0] - rail) * $exp(-dt / (FILTER_R1 * FILTER_C1));
      x[1] = rail;
      x[2] = rail + (x[2] - rail) * $exp(-dt / (FILTER_R3 * FILTER_C3));
    end
    t_last = t;
  endtask

  // clamp level
  function automatic int clamp_set(input logic lo, input logic mid, input logic hi);
    return (lo === 1'b1 || mid === 1'b1 || hi === 1'b1) ? 1 : 0;
  endfunction

  function automatic real clamp_level(input logic lo, input logic mid, input logic hi);
    if (lo === 1'b1 && hi !== 1'b1) return V_LO;
    if (hi === 1'b1 && lo !== 1'b1) return V_HI;
    return V_MID;
  endfunction

  // The VCO extends vctrl between samples by its first two derivatives.
  // Both settings of the filter reach vctrl only through R3.
  task publish;
    real pump_slope;
    if (pinned != 0)
      pump_slope = 0.0;
    else if (set == 0)
      pump_slope = (i_now - (x[1] - x[0]) / FILTER_R1 - (x[1] - x[2]) / FILTER_R3) / FILTER_C2;
    else
      pump_slope = (i_now + (v_clamp - x[1]) / CLAMP_ROUT - (x[1] - x[2]) / FILTER_R3)
                   / (FILTER_C1 + FILTER_C2);
    t_sample = t_last;
    v_slope  = (x[1] - x[2]) / (FILTER_R3 * FILTER_C3);
    v_bend   = (pump_slope - v_slope) / (FILTER_R3 * FILTER_C3);
    v_pump   = x[1];
    vctrl    = x[2];
  endtask

  initial begin
    #0;
    x[0]    = v_start;
    x[1]    = v_start;
    x[2]    = v_start;
    t_last  = $realtime * 1e-9;
    i_now   = i_cp;
    set     = clamp_set(cal_lo, cal_mid, cal_hi);
    v_clamp = clamp_level(cal_lo, cal_mid, cal_hi);
    publish();
    ready   = 1;
  end

  // Inputs act from the event on, so the state is first brought up to now
  // with the old ones.
  always @(i_cp or cal_lo or cal_mid or cal_hi or sample or refresh) begin
    if (ready) begin
      advance($realtime * 1e-9);
      i_now   = i_cp;
      set     = clamp_set(cal_lo, cal_mid, cal_hi);
      v_clamp = clamp_level(cal_lo, cal_mid, cal_hi);
      if (set != 0 || (pinned < 0 && i_now >= 0.0) || (pinned > 0 && i_now <= 0.0))
        pinned = 0;
      publish();
    end
  end

endmodule
