..
   ----------------------------------------------------------------------------
    startup.rst    VCO start-up from rest over the start step
   ----------------------------------------------------------------------------

==================
Snib VCO start-up
==================

1 Run
=====

The calibration's start step enables the bias, tap_reg and the VCO and then waits 2.0 us before the
band search counts the first window. The start-up run checks that the oscillator is settled by
then. The deck holds bias, qref, tap_reg, amp_reg, vco_tail, the coil and vco_core, with outbuf, div2_cml,
cml2cmos and div2_tspc on the tank and their wiring capacitances as in the VCO bench. vco_core is
the extracted layout (build/extracted/vco_core_folded.spice from ``make extract``), and every other
block is simulated from its schematic. vctrl and vpark are held at V_mid (0.472 VDD) and the trim
code is 8. Band 15 is run for the slowest start and band 0 for the highest peak.

The supply is at the corner's VDD from t = 0. en is low until 10 ns and rises in 0.1 ns, and the
operating point with en low is the state of rest. No kick and no initial condition is placed on the
tank, so the oscillation grows from the imbalance of the extracted core. Each band runs for 2.0 us
with a 5 ps step and a 5 ps largest step on one ngspice thread.

``make startup`` runs
``signoff sim benches/startup.toml startup --corner C --out build/startup/C`` for tt, ss_hot,
ff_cold and ss_cold (ss, -40 C, 1.71 V, high passives, where the tail current is least) at the same
time. benches/startup.toml holds these corners with no rows, so the run stays out of CI.

2 Figures
=========

The bench prints the figures below for each band, with the band as a prefix (b15, b00).
Times are counted from the rise of en, and every quantity is averaged or measured over bins
of 2 ns. The final value of a quantity is its mean over the last 50 ns of the run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - swing_settled_us
     - Time after which the differential peak-to-peak swing stays above 90 % of its final value.
   * - tap_settled_us
     - Time after which the mean of vtap stays inside 1.0 to 1.1 V.
   * - tail_settled_us
     - Time after which the tail current stays within 2 % of its final value.
   * - startup_settled_us
     - The latest of the three times above.
   * - swing_diff_mv, vtap_v, tail_current_ma
     - Final swing (differential peak to peak), tap and tail current.

A quantity that is still outside its band in the last 50 ns is not settled and has no time, and
then neither has startup_settled_us. A final swing under 100 mV (differential peak to peak), or fewer
than 20 cycles in the last 50 ns, counts as no oscillation. The bench fails on any of these, after printing the figures
it has, and prints startup_settled_us over both bands only when every band settles.

3 Results before the quiet reference
====================================

The tables below were taken on the release before the quiet reference and the amplitude loop, whose
tail came from the beta multiplier. They give band 15 and band 0 from ``make startup`` at the three corners (extracted
vco_core, every other block from its schematic). Band 15 comes from a first run, whose band 0 runs
were stopped before they finished. A second run of ``make startup`` on the same tree repeated band 15
to the printed digit and finished band 0, taking 53 to 65 minutes of wall time a corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Band 15
     - tt
     - ss_hot
     - ff_cold
   * - swing_settled_us
     - 0.797
     - 1.091
     - 0.516
   * - tail_settled_us
     - 1.107
     - 1.259
     - 0.723
   * - tap_settled_us
     - 1.243
     - 1.392
     - 1.074
   * - startup_settled_us
     - 1.243
     - 1.392
     - 1.074
   * - swing_diff_mv
     - 1456
     - 1308
     - 1552
   * - vtap_v
     - 1.038
     - 1.073
     - 1.017
   * - tail_current_ma
     - 3.97
     - 4.10
     - 3.93

At every corner band 15 settles inside the 2.0 us start step, 0.93 us early at ff_cold, 0.76 us at
tt and 0.61 us at ss_hot, and the tap is the last quantity to settle. At tt and ss_hot, whose
waveforms were read in more detail, the bias comes up in two steps. About 0.1 us after en the tail
draws about 0.47 mA and the tap sits near 0.66 V at tt (0.63 V at ss_hot). The
tail holds there for about half a microsecond, then passes 1 mA at 0.66 us and 90 % of its final
current at 0.82 us (0.85 and 1.11 us at ss_hot). The oscillation reaches 10 % of its final swing at
0.72 us (1.00 us at ss_hot), as the tail passes 2 mA. The tap then rises through 1.0 V behind the
tail and is still creeping at 2.0 us, by about 1 mV in the last 100 ns at tt and 6 mV at ss_hot,
well inside its window.

The table below gives band 0 from the second run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Band 0
     - tt
     - ss_hot
     - ff_cold
   * - swing_settled_us
     - 0.777
     - 1.014
     - 0.610
   * - tail_settled_us
     - 1.041
     - 1.187
     - 0.732
   * - tap_settled_us
     - 1.242
     - 1.388
     - 1.073
   * - startup_settled_us
     - 1.242
     - 1.388
     - 1.073
   * - swing_diff_mv
     - 1905
     - 1960
     - 1803
   * - vtap_v
     - 1.038
     - 1.073
     - 1.017
   * - tail_current_ma
     - 4.00
     - 4.15
     - 3.95

Over both bands the start-up settles 1.243, 1.392 and 1.074 us after en at tt, ss_hot and ff_cold
(startup_settled_us), at least 0.61 us inside the 2.0 us start step, so the open item on start-up
was taken off signoff/pending. The run lies outside CI, because each corner costs about an hour of
CPU, and the crossings have not been run.


4 Results with the quiet reference and the amplitude loop
==========================================================

With qref and amp_reg the run starts the bandgap, the quiet rail and the amplitude loop from rest
with the VCO. The loop's integrator is held at its floor while en is low, so the tail starts at 0.2
times its base current. The table gives ``make startup`` on this release's tree (extracted
vco_core, every other block from its schematic), one ngspice thread a corner, which took 59, 64,
75 and 59 minutes of wall time at tt, ss_hot, ff_cold and ss_cold. A quantity that is still
outside its band at the end of the run is marked not settled.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - tt
     - Band 15
     - Band 0
   * - swing_settled_us
     - 1.585
     - 1.457
   * - tap_settled_us
     - 0.955
     - 0.957
   * - tail_settled_us
     - 1.801
     - 1.657
   * - startup_settled_us
     - 1.801
     - 1.657
   * - swing_diff_mv
     - 1633
     - 1647
   * - vtap_v
     - 1.062
     - 1.063
   * - tail_current_ma
     - 4.42
     - 3.29
   * - Highest tank node during the run
     - 1.447 V
     - 1.449 V
   * - ss_hot
     - Band 15
     - Band 0
   * - swing_settled_us
     - 1.929
     - 1.850
   * - tap_settled_us
     - 1.141
     - 1.147
   * - tail_settled_us
     - not settled
     - not settled
   * - startup_settled_us
     - not settled
     - not settled
   * - swing_diff_mv
     - 775
     - 1445
   * - vtap_v
     - 1.044
     - 1.054
   * - tail_current_ma
     - 3.77
     - 4.16
   * - Highest tank node during the run
     - 1.235 V
     - 1.393 V
   * - ff_cold
     - Band 15
     - Band 0
   * - swing_settled_us
     - 1.423
     - 1.370
   * - tap_settled_us
     - 0.860
     - 0.877
   * - tail_settled_us
     - 1.502
     - 1.481
   * - startup_settled_us
     - 1.502
     - 1.481
   * - swing_diff_mv
     - 1612
     - 1624
   * - vtap_v
     - 1.062
     - 1.062
   * - tail_current_ma
     - 2.71
     - 2.42
   * - Highest tank node during the run
     - 1.447 V
     - 1.447 V
   * - ss_cold
     - Band 15
     - Band 0
   * - swing_settled_us
     - 1.358
     - 1.419
   * - tap_settled_us
     - 1.476
     - 1.572
   * - tail_settled_us
     - 1.464
     - 1.578
   * - startup_settled_us
     - 1.476
     - 1.578
   * - swing_diff_mv
     - 259
     - 497
   * - vtap_v
     - 1.058
     - 1.058
   * - tail_current_ma
     - 0.95
     - 0.96
   * - Highest tank node during the run
     - 1.121 V
     - 1.178 V

Both bands settle inside the 2.0 us start step at tt and ff_cold, the latest band 15 at tt with
0.20 us to spare, and the tail is the last quantity to settle. At ss_cold both bands settle in time
but on the wrong state: the amplitude loop holds the tail at its floor (0.95 mA, 0.2 times the base)
and the tank swings only 259 and 497 mV differential, a fifth to a third of its level at tt. The
loop's detector and replica were not read in this run, so the cause is not established. At ss_hot
the start misses:
band 15's differential swing is still growing at 2.0 us (775 mV against 1633 mV at tt), and band
0's tail current reaches its band only at 1.993 us, inside the last 50 ns, which the bench does not
count as settled. At ss and 125 C the tank needs the most tail current, and the loop starts from its
floor. The tank's highest node stays under 1.6 V over every start. The miss stands in
signoff/pending, as does the state at ss_cold.
