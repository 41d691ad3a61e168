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

4 Review of the first transistor loop
=====================================

The first loop that locked on transistors was read as netlists, benches and waveforms, with its
sign-off run repeated on a clean clone. The eight findings below came from that read. Each row names
the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With no mismatch the closed loop drifted from -6 ps at 0.6 us to -28 ps at 1.7 us at tt,
       while pfd_cp, which integrated part of one period after the operating point, gave -4 to
       -17 ps.
     - costs a limit
     - pfd_cp measures whole periods and counts runs whose last two periods differ by more than
       0.1 fC. The pump stays biased while disabled, the replica amplifier is balanced by mirrors
       of opposite sign, and the pfd's dn driver balances the switching charge. Without mismatch
       pfd_cp gives at most 3.7, 6.0 and 3.8 ps at tt, ss_hot and ff_cold. The loop's remaining
       offset came from fb's 208 ps edge, and fb now has refbuf's tapered output stage.
     - static_phase_error (8 samples at each corner), pump_steady, phase_drift, lock_typical and
       lock_corners.
   * - L2
     - The largest error of the last 30 cycles passed a loop that was still decaying through
       30 ps.
     - costs a limit
     - The loop bench prints the mean error of the last 10 cycles and its drift against 10 cycles
       0.3 us earlier.
     - phase_drift (at most 1 ps) at every corner, and tests/test_loop.py.
   * - L3
     - The local KVCO spread was 1.92 at ss_hot and 1.40 from tt to ff_cold.
     - costs a limit
     - MIM-coupled varactor halves biased 0.6 V apart around a pfet replica's level (section 5).
     - kvco_spread, kvco_max and kvco_min at every corner, and the goal kvco_spread_all_corners.
   * - L4
     - The local window scaled with VDD, the VCO bench took 5.6 ps steps with no check of
       settling, div2_cml was loaded with 20 fF, the varactor bench used one tap voltage and swing
       at every corner, and the worst picks were tested in one order.
     - costs a limit
     - A fixed V_mid plus or minus 0.25 V window, 5 ps steps, a settling check of 0.05 % on each
       window, cml2cmos and div2_tspc as the divider's load, the corner's own tap and swing on the
       varactor bench, and tests in both orders.
     - tests/test_vco.py.
   * - L5
     - The trim rule clamped a code of 17 to 15, rounded halves to even and used exact
       frequencies.
     - blocks the design
     - One integer rule on quantised counts, floor(x + 0.5), a span check with one band move, and
       a code outside 0 to 15 as a calibration failure. The Python rule and the controller's
       arithmetic are compared on the same inputs.
     - tests/test_trim.py, tests/test_ctrl_trim.py, and the logic cases trim_out_of_range and
       second_trim.
   * - L6
     - The damping switches hardly conducted at ss_hot, ib_reg fed tap_reg and the clamp buffer
       with no decoupling, the replica amplifier's ratio came from l=0.15, and the pump's drive
       nets had no wire load.
     - costs a limit
     - A pfet beside each damping switch, an RC filter on tap_reg's ib with the support bench
       loading ib_reg as the top does, the replica amplifier at l=0.5 with its ratio set by count,
       and 4 fF on each of up, upb, dn and dnb.
     - vco_swing_min, vco_peak, static_phase_error and pump_spur at every corner. At the crossings
       vco_peak reaches 1.774 V and vco_swing_min falls to 212 mV, both set by the tail current
       (Snib corner crossings, section 3.1).
   * - L7
     - vctrl jumped by +85 mV at pump enable, and a stalled VCO with a ringing cml2cmos could be
       counted as a clock.
     - costs a limit
     - The pump stays biased while disabled, so enabling it moves vctrl by 0.3 mV. The controller
       checks every fine count against the fb counter, and a flat span fails the trim rule.
     - pump_enable_step (at most 5 mV), and the logic cases vco_stalled, vco_stalled_ring_1g6,
       vco_stalled_ring_2g1 and vco_stop_after_lock.
   * - L8
     - The tap drifts with temperature, so at ss, -40 C and 1.71 V it may fall under 1.0 V.
     - costs a limit
     - None yet.
     - Confirmed at ss_cold, where vtap_v is 0.911 V, a miss of tap_voltage. The tap also
       leaves its window at four other crossings (Snib corner crossings, section 3.2).

5 Review of the coupled varactor array
======================================

The change that answers L3 was proposed from the varactor bench and read, before it was built, by
a fresh reviewer who had only the specification, the plan and the proposal. The proposal turned each
varactor unit into two pfet_01v8 halves, MIM-coupled to the tank and biased through res_xhigh_po
0.6 V apart around the level of a pfet replica. The table gives the seven findings and what was
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The bias string's res_high_po values were wrong by a factor of 2 (317 Ohm a square), so
       its current source left saturation and the centre sat 103 mV high.
     - blocks the design
     - The generator was rebuilt as a res_high_po string from vdd to the replica with no current
       source, its values set on the kit's models.
     - vco_vbh_v and vco_vbl_v at every corner, used by the varactor bench.
   * - P2
     - The centre follows VDD with a coefficient near 1.2 where V_mid follows 0.472, worth about
       70 mV at each supply end, and the replica's Vsg spreads 34 mV with process.
     - costs a limit
     - Not removed, because a centre referred to V_mid needs a buffer that sources the string's
       current. The corner figures carry the error.
     - kvco_spread, kvco_max and kvco_min at every corner. At the crossings kvco_spread runs from
       1.208 to 2.004 and misses at ss_cold, ff_cold_rc_high and tt_rc_high, where the swing is
       low (Snib corner crossings, section 3.1).
   * - P3
     - On the proposal's own figures the largest local slope reached 1.173 at ff_cold with
       0.59 V peak of swing.
     - costs a limit
     - The tail was moved to the beta multiplier (section 6), which holds the swing at 0.42 to
       0.49 V peak at ff_cold. Amplitude regulation was not built.
     - The local slope over the trimmed secant, printed at every corner.
   * - P4
     - The coupled gate nodes sit above VDD and above the 1.6 V node row.
     - costs a limit
     - The row on the coupled halves is their oxide voltage, gate to well with vctrl at V_lo.
     - vco_oxide (at most 1.6 V) at every corner.
   * - P5
     - One resistor per group node gives a time constant of 0.15 us, and each 1 pF bias line
       carries 5 pF of gate nodes.
     - minor
     - 5 pF on each bias line.
     - make startup, outside CI: from rest the VCO settles 1.07 to 1.39 us after en on bands 15
       and 0 at the three corners (Snib VCO start-up).
   * - P6
     - The string's current source had 0.18 V of headroom at ff, 125 C and 1.71 V.
     - minor
     - The built generator has no current source.
     - None needed.
   * - P7
     - With every unit on the vctrl load reaches about 1.05 pF at V_lo, and the gain extremes move
       to 0.75 and 1.41.
     - minor
     - The model takes the measured vctrl load of the lock band and the local slope over the
       whole lock window.
     - loop_bandwidth_window_min, loop_bandwidth_window_max and phase_margin_window.

6 Review of the tail's reference
================================

While the coupled array was built, the VCO tail's line was moved from the V/R reference to the beta
multiplier, because the V/R tail gave 1.63 V across the upper halves' oxide at ff_cold and only
0.305 V peak on band 15 at ss_hot. This change was read by a fresh reviewer only after it was built.
The reviewer showed that it holds only at the three corners, where the beta multiplier's dependences
on mobility and resistance cancel. Over the crossings its current spreads 0.68 to 1.57 times
nominal, against 0.79 to 1.27 for the V/R reference. The findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - At ss, 125 C and 1.71 V with low passives, band 0 peaks at 1.751 V with 1.603 V across the
       oxide.
     - blocks the design
     - Not fixed. Amplitude regulation (a tail set by a peak detector against a VDD fraction) is
       the next step.
     - Confirmed by make crossings at ss_hot_rc_low, where vco_peak is 1.749 V and vco_oxide
       1.604 V, both misses (Snib corner crossings, section 2.2).
   * - B2
     - At ff, -40 C and 1.89 V with high passives, band 15 swings 0.251 V peak against the
       divider's 0.3 V.
     - blocks the design
     - As B1.
     - Confirmed at ff_cold_rc_high, where vco_swing_min is 234 mV, a miss (Snib corner crossings,
       section 2.2).
   * - B3
     - At ss, 125 C and low passives the 6.3 mA tail leaves under 0.25 V on its drain.
     - costs a limit
     - As B1, with tail-drain rows at that crossing and at ss, -40 C and 1.71 V.
     - Not borne out. At ss_hot_rc_low the tail's drain is 0.453 V with 6.23 mA, and the
       tail_headroom row holds (Snib corner crossings, section 2.2).
   * - B4
     - At ss, -40 C and 1.71 V the pair's threshold leaves the tail drain 0.06 to 0.16 V with
       either reference.
     - costs a limit
     - Not fixed. The tail headroom is to be sized at ss and -40 C.
     - Confirmed at ss_cold, where the tail's drain is 0.171 V with the tap at 0.911 V, a miss of
       tail_headroom (Snib corner crossings, section 2.2).
   * - B5
     - On the beta current the varactor string's spacing no longer scales with VDD alone. From
       -40 to 125 C at one process it moves each half's offset by +0.129 V.
     - costs a limit
     - Not fixed. The string can take its own V/R mirror while only the tail keeps the beta
       line.
     - make drift (doc/drift.rst), pending rows drift_runs, drift_ff_lock and drift_ss_window.

7 Review of the quiet reference and the amplitude loop
======================================================

The answer to M1, M2, M6, M8, M9, P1, P2 and P3 was proposed as three changes: a coil whose loss
follows the kit's top metal, a quiet reference qref (a bandgap on the kit's pnp with a filtered
low-dropout rail vq of 1.60 V that carries the lf ladder, the tap's reference, the amplitude
reference and vco_core's varactor bias string) and an amplitude loop amp_reg that trims the VCO
tail around a V/R base current. The proposal was read, before it was built, by a fresh reviewer who
had only the specification, the plan and the proposal. The reviewer worked the cases below with
arithmetic on the kit's models and single-device operating points, and simulated no circuit of the
project.

The change was built on a development line, where its jitter estimate and its reference's matching
were then mended (Snib design failures, section 10). The last column names what covers each case on
that line, with figures from the blocks runs at tt, ss_hot and ff_cold
(extracted core among schematic blocks) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - At ss, -40 C and 1.71 V the bandgap amplifier with a pfet_01v8 input pair at a full VBE
       (0.84 V) needs 2.25 V of supply.
     - blocks the design
     - The core amplifier takes pfet_01v8_lvt inputs on taps at half of VBE, and the rail
       amplifier an nfet_01v8_lvt pair at 0.8 V.
     - Rows quiet_rail_dropout and quiet_rail_startup: 1.594 to 1.600 V and 0.96 to 1.06 us at
       the three corners. At ss, -40 C, 1.71 V the reference part alone starts in 1.42 us.
   * - Q2
     - With the tap fixed at 1.06 V the native follower carries only 2.74 mA at ss, 125 C with its
       gate 0.25 V under 1.71 V, while the loop's ceiling asks for about 9 mA.
     - blocks the design
     - The follower is tripled (m=48 of w=10 l=0.5).
     - The reference part's tap at 9 mA: 1.056 to 1.063 V, with 0.445 V or more of gate headroom.
   * - Q3
     - An authority of 1 to 2 times the base cannot span the coil's loss (0.62 to 1.58 times
       nominal) against the base's resistor spread, a need of 3.6 to 1.
     - blocks the design
     - A fixed share plus a steered share of the base line. Built first as 0.3 plus 0 to 1.7
       times, which still railed on band 15 at ss_hot once the base took qref's spread, then as
       0.2 plus 0 to 1.8 times with a larger tail mirror.
     - Rows amplitude_range_low and amplitude_range_high: 0.17 to 0.87 over the three corners,
       and tail_mismatch_authority under 8 mismatch samples.
   * - Q4
     - The peak detector reads 0.26 to 0.29 V for a true 0.40 V peak, so a 0.40 V reference
       regulates to 0.53 to 0.57 V and a 1.63 V node.
     - costs a limit
     - The reference is a ratio of like resistors trimmed to the detector's reading at 0.40 V, and
       the replica shares the followers' current density.
     - Rows vco_swing_low and vco_swing_high: 379 to 446 mV on every band and level over the three
       corners.
   * - Q5
     - Where both gates pass the tap the tail node dips to 0.19 to 0.21 V at ss, although its
       cycle mean stays higher.
     - costs a limit
     - The row holds the cycle mean, as the plan states it. The dip stays a tight spot.
     - tail_headroom, 0.337 V at ss_hot.
   * - Q6
     - A preset interpolated to a 0.40 V swing leaves the loop 25 to 30 % away from its own
       balance.
     - minor
     - The preset interpolates the integrator to the point where the loop amplifier's input is
       zero, on four anchor bands, and the bands between take a linear share.
     - The swing rows of every band and level.
   * - Q7
     - Holding the integrator with a source in .noise removes the amplitude loop's noise.
     - minor
     - The tail deck of the noise estimate closes the loop around the preset's own fit of swing
       against tail current, so the loop's noise and its correction both reach the tail.
     - random_jitter: the amplitude line is 0.58 ps of 0.82 ps at tt.
   * - Q8
     - A drift of 50 ppm in 50 ns can leave a level 200 ppm from its settled frequency when the
       slowest node's time constant is 200 ns.
     - minor
     - Not built. Each level still reads 2.6 ns after its own start.
     - Pending row vco_settled_levels.
   * - Q9
     - The proposal adds presets and settling runs without moving work out of CI.
     - minor
     - The presets run on four anchor bands only, the amplitude part reuses the VCO part's anchor
       presets, and no settling run was added. The VCO part took about 17 CPU minutes a corner
       against about 8 before, and takes about 13 since each band's decks start from the band's
       own operating point. fault_c2_value moved to the short filter bench.
     - CI's wall and CPU time (Snib datasheet, section 6).

8 Coverage of the third review's findings
=========================================

The third review (the review of the calibrated, drawn and routed release) found M1 to M10, and the
review of the plan's answer found P1 to P4. The table gives what covers each of those that the quiet
reference and the amplitude loop answer on that line. M3, M4, M5, M7 and P4 belong to the lock
that holds, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Case
     - Finding
     - Covered by
   * - M1
     - Supply pushing as large as KVCO.
     - Row vco_pushing at the lock band, every block and the ladder on the moved supply: -0.61,
       -4.40 and -2.48 MHz/V at tt, ss_hot and ff_cold with amp_reg's wider reference mirror,
       which stays saturated at 1.71 V and 125 C (Snib design failures, section 9).
   * - M2
     - Swing, peak and tap follow the tail current and the coil's loss.
     - The corner-following coil, and rows vco_swing_low, vco_swing_high, vco_peak, vco_oxide,
       tap_voltage and tail_headroom at the three corners. make crossings has not run on this
       release.
   * - M6
     - Mismatch of the bias is never sampled.
     - Rows tap_mismatch_floor, tap_mismatch_ceiling and tail_mismatch_authority, 8 fixed-seed
       samples a corner of bias, qref, tap_reg, amp_reg and the tail (mismatch bench).
   * - M8
     - The VCO bench reads before its bias settles.
     - Not in this release: pending row vco_settled_levels. A settled start of every level was
       tried at tt (+38.1 ppm over 50 ns) and lowers the swing by 25 to 30 mV (Snib design
       failures, section 9). A start from a settled V_mid state with vint moved to the settled
       balance still drifted 364 ppm at V_mid and 833 ppm at V_lo over 44 ns, because each
       level has its own amplitude balance. A third start, from a settled V_mid state with the
       integrator held, drifted 17 to 117 ppm over 44 ns, and its settled run costs 136 CPU s a
       band (Snib design failures, section 11).
   * - M9
     - The tail's gate filter is not where its comment puts it.
     - vco_tail's 3.6 kOhm resistor sets the pole at 5 to 8 MHz with four diode units driving it,
       above the amplitude loop's 0.3 to 1.8 MHz unity gain. Row amplitude_step holds the loop's
       overshoot (at most 7.6 %).
   * - M10
     - Datasheet figures not from the release's run.
     - Every figure in the datasheet names its run on this release's tree. The start-up record's
       figure table renders with one definition a row.
   * - P1
     - A quiet VCO with a ladder still on VDD.
     - The ladder hangs on vq, with the window fixed at 0.4275, 0.8075 and 1.1875 V, and
       vco_pushing is judged with the ladder on the moved supply.
   * - P2
     - The reference's noise reaches the varactor gates unbudgeted.
     - vq's filter (1 MOhm and 1.8 pF, bypassed by the one-shot at the start) and the quiet rail's
       line in random_jitter, 0.31 ps at tt, plotted in doc/phase_noise.png.
   * - P3
     - An amplitude loop railed at every operating point.
     - Bounded authority (0.2 to 1.75 times the base), the integrator preset at its balance and
       held in .noise, and CI's wall time (Snib datasheet, section 6). make startup settles at tt
       and ff_cold, misses at ss_hot, and settles on the loop's floor at ss, -40 C, 1.71 V (Snib
       VCO start-up, section 4).

9 Review of the calibration's band choice
=========================================

Calibration failed wherever 3.2 GHz fell between the middle halves of two adjacent bands, first
seen at ff, 1.89 V, 90 C with high passives. The change that keeps the deeper of the two bands
there was read, before it was built, by a fresh reviewer who had only the specification, the plan
and the proposal with the band tables of the three corners. The reviewer worked the cases below
with arithmetic on those tables and simulated nothing. The last column gives the runs of this
release that cover each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The lock window from a sixteenth of the span reaches the outer segments of the curve,
       where ss_hot's band 4 falls to 84.9 MHz/V near V_hi. Extrapolated to the window's end
       that gives about 1.54 MHz of bandwidth.
     - costs a limit
     - The floor stays at a sixteenth, because an eighth fails calibration where bands overlap by
       less than about 25 MHz, and the supply's 5 % takes the window's top to V_hi at either
       floor. The model judges the loop on the measured curve over the whole window. The KVCO
       rows stay over V_mid plus or minus 0.25 V, where the specification's rows are read.
     - loop_bandwidth_window_min, 1.84, 1.68 and 1.73 MHz at tt, ss_hot and ff_cold.
   * - C2
     - The second trim seldom changes the band and costs 12.2 us, so a return to the first band
       locks at 47.3 us with room for one failed lock window.
     - costs margin
     - None. Keeping the first band without the second trim would drop the move where the
       neighbour holds the quarter and up to 4 MHz of margin. The path is the second trim's,
       already within 50 us.
     - Logic cases second_trim, middle_gap_moved and cold_start_ff_warm_rc_high, each 47.3 us.
   * - C3
     - A band kept below the quarter leaves less reserve for a later move of temperature, at the
       floor 5 MHz against 20 MHz.
     - costs margin
     - None here. make drift now carries the window from a sixteenth of the span, so its rows
       show that reserve.
     - Pending rows drift_runs, drift_ss_window and drift_ff_lock.
   * - C4
     - With whole counts, bands that overlap by D/8 can leave the deeper one a step short of
       D/16.
     - minor
     - The datasheet gives the bound as D/8 and two steps, about 12 MHz.
     - vco_band_overlap, at least 28.9 MHz at the corners, 35.4 MHz at ss_cold and 27.6 MHz at
       ff_warm_rc_high.
   * - C5
     - The floor is judged on counts at code 8, and a trim to code 7 takes about one step off
       each end of the span.
     - minor
     - None. The model's window is read on the trimmed curve's span.
     - The window rows at each corner.
   * - C6
     - A trim division that truncates toward zero gives code 7 where D = 110 needs code 6.
     - minor
     - None needed. The controller adds c0 times the divisor before an unsigned division, which
       floors. A vector at D = 110 was added to the comparison of the controller with the
       Python rule.
     - test_ctrl_trim.

The held band, code and margin of the first band are read only after a second trim, and every
restart clears the flag that marks one, so no earlier calibration's figures can be taken up.
