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
125 C and is the hot end of the drift runs. The corners are defined in benches/crossings.toml.

Every figure in this document comes from one run of the blocks bench at each corner, made by
``make crossings``. For each corner it runs
``signoff sim benches/crossings.toml blocks --corner C --out build/crossings/C`` with SNIB_JOBS=2,
and ``make -j3 crossings`` runs three corners at once. Each deck that holds vco_core uses the extracted layout of the core
(build/extracted/vco_core_folded.spice from ``make extract``): the oscillator case of the support
part, the VCO part and the model's filter deck. Every other block is simulated from its schematic.
The loop rows (bandwidth, phase margin, reference spur and lock time) come from the model, fed with
the block figures of the same run. The noise part runs at tt only, so random_jitter has no figure
here.

On this release make crossings has finished at four crossings, ss_cold, ff_hot_drift,
ss_hot_rc_low and ff_cold_rc_high, run four at a time with SNIB_JOBS=2. A first attempt ran all
nine crossings at once beside the start-up runs, and every one of them reached the bench's
60-minute time-out inside its VCO part, so ff_hot, tt_rc_high, tt_rc_low, tt_vdd_low and
tt_vdd_high (tt at 1.71 and 1.89 V) have no result on this release. Sections 4 to 6 keep the
findings of the release before the quiet reference and the amplitude loop.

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

With the quiet reference, the amplitude loop and the corner-following coil, the VCO rows that
missed at these crossings on the release before now hold. The tap is 1.056 to 1.063 V, the tail's
drain 0.348 to 0.446 V, the swing 374 to 439 mV at ss_cold, ss_hot_rc_low and ff_cold_rc_high, the
tank's highest node 1.437 to 1.497 V and the oxide 1.448 to 1.481 V, and the KVCO spread 1.119 to
1.234 with every local KVCO inside 99.4 to 122.6 MHz/V. The tuning range, the overlap (21.7 MHz or
more), the dividers and the pump hold at all four. The loop rows hold wherever the model ran,
2.26 to 2.44 MHz with at least 61.2 deg at the lock point.

Four misses remain:

- ss_cold: calibration fails. 3.2 GHz lies 20 MHz over the bottom of band 3 (3179.7 to
  3258.5 MHz) and 18 MHz under the top of band 4 (3136.8 to 3218.1 MHz), inside the quarter
  span that the rule keeps clear in both, so the model and the pushing part do not run there. The
  clamp buffer still gives 892 Ohm against 500 Ohm.
- ff_hot_drift: the largest swing over the bands and levels is 460.5 mV against 450 mV, and the supply pushing is
  -24.61 MHz/V against 10 MHz/V. The pushing run moves the supply to 1.71 V at 125 C, where
  amp_reg's reference mirror leaves saturation at ss_hot, but the cause was not examined here.
- ss_hot_rc_low: the pushing part stopped, because one of its amplitude presets on band 9 found
  no first time point, so vco_pushing has no figure there.

One VCO deck at ss_cold (band 11's calibration levels) ended on a dead operating point with gmin
stepping and was run again with source stepping, as the VCO part allows.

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
