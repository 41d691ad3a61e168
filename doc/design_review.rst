..
   ----------------------------------------------------------------------------
    design_review.rst    findings of the plan's reviews and their cover
   ----------------------------------------------------------------------------

====================
Snib design review
====================

1 Result
========

The plan was read before any circuit was designed, by reads that had only the specification and the
plan. Each read worked concrete cases at the worst corner with arithmetic on the kit's model
parameters and ran no simulation. A second reading of the plan and the specification added two cases,
also without simulation. Every case that held is listed below with its fix and the test or run that
covers it. Where the covering part is not built yet, the pending row named in the last column stands
for it in signoff/pending.

2 First review
==============

The first review found the nine faults in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase margin fell to 48 deg once the varactors' 0.45 to 0.75 pF load on vctrl was counted
       in C3 of the first filter.
     - costs a limit
     - R1 11 kOhm, C1 60 pF, C2 0.6 pF, R3 2 kOhm, C3 0.2 pF of MIM plus the varactor load.
     - The filter values of lf (blocks bench, r1_kohm to c3_pf) and the vctrl load
       (vctrl_load_min_ff, vctrl_load_max_ff). Bandwidth and phase margin per corner wait for the
       model (pending rows loop_bandwidth, phase_margin).
   * - R2
     - A beta-multiplier current moved CML swings and the VCO tail by a factor of 0.5 to 2.8 over
       the corners.
     - costs a limit
     - V/R references for the VCO tail and the CML tails, so that CML swing is a ratio of like
       resistors. outbuf is designed for 480 mVppd.
     - clk3g2_swing in the loop bench. The blocks bench prints vco_swing_mv and div_in_swing_mv at
       every corner.
   * - R3
     - A 20 uA ladder could not pull C1 to the clamp voltage within the trim's wait, so KVCO read
       14 % low.
     - costs a limit
     - A unity-gain clamp buffer under 500 Ohm that drives the pump node and the top of C1.
     - The clamp case of the blocks bench (clamp_pump_error_mv, clamp_c1_error_mv after 0.3 us,
       clamp_rout_ohm). The trim-accuracy case of the logic bench is pending (logic_bench).
   * - R4
     - Band search could end a whole band step and one count away from 3.2 GHz, out of the
       trimmed window at ss_hot.
     - blocks the design
     - Compare the chosen band with its neighbour and keep the nearer, then require 3.2 GHz inside
       the measured span with a quarter to spare, else one band over and a second trim.
     - Pending with the controller (logic_bench, lock_time).
   * - R5
     - The native follower of tap_reg, with its source at the tap, could not hold 1.1 V.
     - blocks the design
     - An error amplifier drives the follower's gate near 1.4 V.
     - The blocks bench prints vtap_v, tap_amp_headroom_v and tail_drain_v at every corner, held by
       project rows.
   * - R6
     - div8 could start in the Johnson counter's unused cycle and count three times too fast.
     - blocks the design
     - Self-correcting feedback into the second stage.
     - The blocks bench starts div8 from each of the 8 unused states (div8_recovery_max_clocks,
       a project row of at most 8).
   * - R7
     - A reference that stopped after lock left lock high and drove vctrl to a rail.
     - blocks the design
     - A watchdog in the fb domain clears lock and cp_en and clamps vctrl to V_mid.
     - Pending with the controller (logic_bench).
   * - R8
     - The trim left 2 % margin on the KVCO spread, and a supply move after calibration shifted
       the loop gain by 10 %.
     - costs a limit
     - A 4-bit trim of about 4 % units scaled to the band, and a gain budget that holds a 10 %
       supply move.
     - kvco_spread at every corner and the goal kvco_spread_all_corners. The model's rows at the
       budget's extremes are pending (loop_bandwidth, phase_margin).
   * - R9
     - A 1.2 us transistor loop run left 22 ps of the 0.5 ns step at ss_hot.
     - costs a limit
     - 1.6 us runs with vctrl preset from a short open-loop run of the whole deck, and the CPU time
       per simulated microsecond printed.
     - lock_typical and lock_corners in the loop bench, which prints cpu_s_per_us.

3 Second review
===============

The second reading raised the two cases below against the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Codes calibrated at -40 C and kept while the die heats to 125 C move vctrl by the
       varactors' threshold drift (about 0.13 V) on top of the trim's allowed offset, towards the
       edge of the linear window. Every row calibrates and runs at one temperature.
     - costs a limit
     - Runs that keep the codes of one temperature extreme at the other, in both directions, and
       check vctrl, bandwidth and phase margin there.
     - Not built yet (pending row drift_runs).
   * - T2
     - The trim equalises the secant from V_lo to V_hi, while the loop sees the local slope, which
       the plan lets differ by 10 %. The secant spread of 1.26 then hides a local spread of up to
       1.54.
     - costs a limit
     - kvco_max, kvco_min and kvco_spread are the largest and smallest local slopes over V_mid plus
       or minus 0.25 V. The secants are printed beside them.
     - kvco_spread, kvco_max and kvco_min in the blocks bench at every corner.
