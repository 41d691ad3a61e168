..
   ----------------------------------------------------------------------------
    crossings.rst    block figures at the corner crossings
   ----------------------------------------------------------------------------

======================
Snib corner crossings
======================

1 Runs
======

The sign-off corners pair slow devices with a low supply, heat and high passives (ss_hot), and fast
devices with a high supply, cold and low passives (ff_cold). The crossings take the other pairings
that the specification's ranges allow: slow devices at -40 C, fast devices at 125 C and 1.71 V, and
each process against the opposite passives. ff_hot_drift holds ff_cold's supply and passives at
125 C and is the hot end of the drift runs. ff_warm_rc_high puts fast devices at 1.89 V and 90 C
against high passives, inside the window of temperature where 3.2 GHz falls between the middle
halves of bands 3 and 4. The corners are defined in benches/crossings.toml.

Every figure in this document comes from one run of the blocks bench at each corner, made by
``make crossings``. For each corner it runs
``signoff sim benches/crossings.toml blocks --corner C --out build/crossings/C`` with SNIB_JOBS=2,
and ``make -j3 crossings`` runs three corners at once. Each deck that holds vco_core uses the extracted layout of the core
(build/extracted/vco_core_folded.spice from ``make extract``): the oscillator case of the support
part, the VCO part and the model's filter deck. Every other block is simulated from its schematic.
The loop rows (bandwidth, phase margin, reference spur and lock time) come from the model, fed with
the block figures of the same run. The noise part runs at tt only, so random_jitter has no figure
here.

On this release make crossings has run at two crossings, ss_cold and ff_warm_rc_high, side by side
with SNIB_JOBS=2, and section 2 gives their figures. ff_hot_drift, ss_hot_rc_low and
ff_cold_rc_high last ran before amp_reg's wider reference mirror, and section 3 gives what they
showed then. ff_hot, tt_rc_high, tt_rc_low, tt_vdd_low and tt_vdd_high (tt at 1.71 and 1.89 V) have
no result since the release before the quiet reference, because a run of all nine crossings at once
beside the start-up runs reached the bench's 60-minute time-out inside every VCO part. Sections 4
to 6 keep the findings of the release before the quiet reference and the amplitude loop.

crossings.toml holds no rows, so signoff sim judges nothing at these corners. Each figure is held
instead against the limit of the row that holds it at the three sign-off corners, from
signoff/snib.limits.toml and signoff/snib.toml. Rows restricted to named corners are left out.

2 Figures
=========

The tables of this section are written by
``python3 doc/crossings.py build/crossings doc/crossings_figures.rst`` from the logs and time files
that ``make crossings`` leaves.

.. include:: crossings_figures.rst

3 Results by block
==================

At ss_cold and ff_warm_rc_high every row of section 2.2 holds but the clamp buffer's output
resistance at ss_cold, 892 Ohm against 500 Ohm. Both calibrate, to band 3 with code 10 at ss_cold
and band 3 with code 8 at ff_warm_rc_high, and the loop rows hold over the lock window, at least
1.62 MHz and 59.7 deg. At ff_warm_rc_high, at code 8, band 3 runs 3184.2 to 3263.5 MHz and band 4
3136.4 to 3215.3 MHz, so 3.2 GHz lies 0.20 of a span inside band 3 and 0.19 inside band 4, and
neither band holds the quarter. The calibration keeps band 3, the deeper one, and locks at
47.3 us. The supply pushing is 4.26 and -3.64 MHz/V, and the smallest overlap of adjacent bands
27.6 MHz at ff_warm_rc_high.

Before amp_reg's wider reference mirror, ff_hot_drift, ss_hot_rc_low and ff_cold_rc_high held the
tap (1.056 to 1.063 V), the tail's drain, the peak and oxide and the KVCO spread (at most 1.234),
with every divider and pump row. Three misses remained there:

- ff_hot_drift: the largest swing over the bands and levels was 460.5 mV against 450 mV, and the
  supply pushing -24.61 MHz/V against 10 MHz/V. The pushing run moves the supply to 1.71 V at
  125 C, where amp_reg's reference mirror of that release left saturation at ss_hot, but the cause
  was not examined.
- ss_hot_rc_low: the pushing part stopped, because one of its amplitude presets on band 9 found
  no first time point, so vco_pushing had no figure there.

4 Review cases
==============

The table below, from the release before the quiet reference, sets the findings of the design review's section 6, and case L8, against the runs.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Case
     - Expected
     - Found
   * - B1
     - Band 0 peaks at 1.751 V with 1.603 V of oxide at ss, 125 C, 1.71 V, low passives.
     - Confirmed at ss_hot_rc_low, 1.749 V of peak and 1.604 V of oxide, both misses.
   * - B2
     - Band 15 swings 0.251 V peak at ff, -40 C, 1.89 V, high passives.
     - Confirmed at ff_cold_rc_high, 234 mV, a miss.
   * - B3
     - Under 0.25 V on the tail's drain at ss, 125 C, low passives.
     - Not borne out. The drain is 0.453 V at ss_hot_rc_low.
   * - B4
     - 0.06 to 0.16 V on the tail's drain at ss, -40 C, 1.71 V.
     - Confirmed at ss_cold, 0.171 V, a miss.
   * - L8
     - The tap may fall under 1.0 V at ss, -40 C, 1.71 V.
     - Confirmed at ss_cold, 0.911 V, a miss.

5 Start-up
==========

The VCO's start-up from rest cannot be read off these runs. The support part's oscillator case
starts with en high from its operating point and a 100 ps kick, and it lasts 70 ns, so no deck
starts the VCO and its bias lines from rest. The start-up stays open.

6 Open items
============

Every miss of section 2.4 stands in signoff/pending as a row of its own, and the model's two stops
stand there as one row each. The design failures behind them are kept, with causes and proposed
fixes that are not built, in Snib design failures, section 9.
