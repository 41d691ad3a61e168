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

3.1 VCO
-------

The tuning range and the band overlap hold at every crossing, with the lowest frequency between
2.738 and 2.982 GHz, the highest between 3.382 and 3.528 GHz and the smallest overlap 13.2 MHz at
ss_hot_rc_low. The trim finds a code inside 0 to 15 on every band.

The tail current runs from 2.41 mA at ss_cold to 6.23 mA at ss_hot_rc_low, and the swing and peak
follow it. At the low-current crossings band 15 swings 212 mV peak at ss_cold, 234 mV at
ff_cold_rc_high and 283 mV at tt_rc_high, under the 300 mV that div2_cml needs. At the same three
corners the local KVCO leaves the trimmed secant, and kvco_spread reaches 2.004, 1.770 and 1.362. At
the high-current crossings the tank peaks at 1.667 V (ff_hot), 1.749 V (ss_hot_rc_low) and 1.774 V
(ff_hot_drift), and the coupled halves see 1.604 V and 1.700 V of oxide at the last two.

Calibration fails at ff_hot_drift. 3.2 GHz falls into the 15 MHz overlap of bands 7 and 8, inside
the quarter span that the rule keeps clear at either edge, so the second span check misses too.

3.2 Centre tap, tail and bias
-----------------------------

The tap leaves its 1.0 to 1.1 V window at five crossings. It is 0.911 V at ss_cold and 0.995 V at
ff_cold_rc_high, and 1.109 V at ff_hot, 1.125 V at ss_hot_rc_low and 1.200 V at ff_hot_drift. The
error amplifier keeps its headroom everywhere, with 20 mV to spare at ss_hot_rc_low. The tail's
drain is 0.171 V at ss_cold, under its 0.25 V, and 0.334 to 0.565 V at the other crossings.

The beta multiplier's lines spread by a factor of 2.3 (ib_vco 17.0 to 39.1 uA, ib_reg and ib_cp
3.43 to 7.87 uA a unit), while the V/R line ib_cml stays within 21.9 to 29.2 uA. The bias block
draws 0.32 to 0.51 mA and starts from a supply ramp at every crossing.

3.3 Dividers and buffers
------------------------

Every divider row holds at every crossing. The chain divides by 32 at 2.95, 3.2 and 3.45 GHz, and
div8 reaches its main cycle within 5 clocks from each of its 8 unused states. clk1g6 keeps a duty
cycle of 48.3 to 50.6 % and swings 99.2 to 102.8 % of VDD. outbuf swings 510 to 640 mV and
div2_cml 653 to 1230 mV. The divider chain's delay is 672 to 921 ps, and refbuf's is 305 to 451 ps
with 348 to 592 mV of hysteresis.

3.4 Pump, filter and clamp
--------------------------

The pump gives 336 to 464 uA with at most 0.37 % between up and down, and the pfd's reset pulse
lasts 171 ps at ff_cold_rc_high and up to 308 ps elsewhere, against 150 ps. Enabling the pump moves
vctrl by at most 0.60 mV. The clamp buffer misses at ss_cold, where its output resistance is
894 Ohm against 500 Ohm and C1 is still 50 mV from its level after 0.3 us. At the other crossings
it gives 253 to 441 Ohm. The clamp's release moves vctrl by 3.2 to 5.6 mV, which no row holds yet.

3.5 Loop model
--------------

The model finished at five crossings. There the unity-gain frequency is 1.845 to 2.329 MHz with
63.3 to 65.5 deg of margin, and over the lock window 1.758 to 2.764 MHz with at least 57.6 deg, the
least at ff_cold_rc_high. The reference spur is -76.9 to -83.9 dBc and lock takes 35.1 us. The
model stopped at two crossings, so none of its rows has a figure there. At ss_cold the lumped
filter missed the AC run of lf by 4.4 % at vctrl 1.024 V, against the fit's 3 %. At ff_hot_drift
calibration failed as in section 3.1, and no model parameters were written.

4 Review cases
==============

The table below sets the findings of the design review's section 6, and case L8, against the runs.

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
