..
   ----------------------------------------------------------------------------
    failures.rst    design failures met, with cause and fix
   ----------------------------------------------------------------------------

=====================
Snib design failures
=====================

Each failure below was met in simulation or in the layout checks while the blocks were designed. Each entry
gives the cause and the fix. The last section lists the failures that are still open.

1 Oscillator
============

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - tap_reg fell to about 0.65 V at the start of a VCO run.
     - An .ic across the tank drove amperes through the coil from the tap.
     - The benches start the oscillator with a 10 mA, 100 ps current pulse across the tank.
   * - The loop gain of a 40 um pair was about 1.7 at ss_hot, with its tail node at 0.14 V.
     - Too little gm for the band-15 tank at the least tail current.
     - A pair of 40 fingers of 5 um, for a loop gain of about 2.5.
   * - Band 0 peaked at 1.69 V at tt.
     - The tank's parallel resistance grows with the square of frequency.
     - Differential damping resistors switched by bank bits 2 and 3 grade the loss with the band.
   * - Frequency drifted inside the measuring window after a vctrl step.
     - Control-line switches 0.84 um wide settled the varactor groups over about 1 ns.
     - Switches 4 um wide settle in about 0.1 ns.
   * - The local KVCO showed a kink at V_mid (ff_cold spread 1.42).
     - V_mid was measured right after V_hi, before the vctrl load had settled.
     - Levels are measured in ascending order.
   * - A MIM-coupled varactor gate biased to vss gave a negative KVCO.
     - Such a unit works in inversion, so its capacitance rises with vctrl.
     - The direct connection (gate on the tank, source, drain and well on the control line).
   * - The operating point of the VCO bench failed at ff_cold with every bank bit set.
     - Dynamic gmin stepping did not converge.
     - The bench used source stepping alone (gminsteps=0), until the row below.
   * - With the quiet rail and the amplitude loop, source stepping failed on the oscillator decks
       at ss_hot and ff_cold, and ngspice fell back on its transient operating point. One support
       deck at ss_hot ran over 35 minutes and the preset at ff_cold with vint at 0.70 V over
       15 minutes, both stopped unfinished.
     - The .ic on divp and divn made source stepping fail on decks where it succeeds without it.
       Without the .ic, source stepping alone still failed on about half of the trial decks at
       ff_cold, after a singular varactor gate node was reported.
     - The divider's latch is tipped by a 1 mA, 100 ps pulse from divn to divp, and gmin stepping
       runs ahead of source stepping. True gmin stepping then finds the operating point of all
       136 trial decks at ss_hot and ff_cold in about 5 s each.
   * - A VCO band at ss_hot stopped on "out of range for ^" in the body expression of a
       res_xhigh_po.
     - A wild iterate of dynamic gmin stepping, which ngspice abandoned before true gmin stepping
       converged.
     - Error lines printed inside a homotopy that ngspice abandons are not counted.

   * - The local KVCO spread was 2.02 at ss_hot once the window was fixed at V_mid plus or minus
       0.25 V (1.33 at tt, 1.37 at ff_cold).
     - The pfet unit's C-V edge moves -1.7 mV/K, and at 0.3 V peak the swing-averaged curve is
       steep in the middle and flat at V_lo and V_hi.
     - MIM-coupled halves biased 0.6 to 0.7 V apart around a pfet replica's level.
   * - The first bias string for the coupled halves gave vbh 1.715 V with its current source out
       of saturation.
     - res_high_po is 317 Ohm a square, not the value assumed.
     - A res_high_po string from vdd to the replica's node with no current source.
   * - A staircase of vctrl levels read each segment's slope 6 to 9 % low.
     - A vctrl step couples 6 to 9 % onto the coupled gates, which recover through 147 kOhm in
       0.15 us.
     - Each level is simulated from its own operating point.
   * - With the V/R tail the upper coupled halves saw 1.63 V of oxide at ff_cold, and band 15
       swung only 0.305 V peak at ss_hot.
     - The V/R tail current is 1.22 times nominal at ff_cold and 0.82 at ss_hot.
     - The tail line from the beta multiplier, 0.98 to 1.04 times nominal at the three corners.
       It fails at the passive crossings (design review, section 6).
   * - The upper bands peaked at 1.616 V at ss_hot.
     - The nfet damping switches sit at the tank's DC level with about 0.63 V of gate drive at
       ss_hot and hardly conduct.
     - A pfet beside each damping switch.
   * - The first random-jitter estimate was 2.03 ps at tt, 1.97 ps of it from the centre tap.
     - tap_reg's reference was filtered only at 1.2 MHz, and the VCO moved -214 MHz/V with the
       tap.
     - A filter ahead of tap_reg's error amplifier.

2 Bias and regulator
====================

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The V/R amplifier's output sat at 0.21 V with its load in triode.
     - Mirror pfets of w=2 l=1 needed 1.6 V of gate drive at 25 uA.
     - Units of w=6 l=1, with the gate near 0.45 V.
   * - The V/R amplifier's tail had 0.2 V at ss_hot.
     - The beta multiplier's pfets of w=2 l=2 ran at 0.4 V of overdrive.
     - w=8 l=2 on every pfet of that gate.
   * - A 40 um native follower went into triode at 1.71 V.
     - Too narrow for 4 mA with the gate below the supply.
     - 160 um, with its gate at 1.17 to 1.21 V.
   * - vtap spanned 0.998 to 1.10 V over the supply range.
     - A plain VDD fraction as the reference.
     - A beta-multiplier I x R share at the divider tap, whose drift opposes that of VDD.
   * - The tank peaked at 1.635 V at ff_cold.
     - A reference flat at 1.08 V.
     - A larger I x R share, so vtap is 1.017 V at ff_cold and 1.084 V at ss_hot.
   * - 160 tail units gave 3.81 mA at tt.
     - The tail's drain sits at 0.4 V against the reference diode's 0.77 V at L=0.5 um.
     - 168 units.

3 Dividers and buffers
======================

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - outbuf left 0.09 V on its tail.
     - An nfet_01v8 pair needed 0.95 V of gate-source voltage at 2.5 mA.
     - An nfet_01v8_lvt pair of 8 x 2.5 um.
   * - div2_cml's tail sat at 0.08 V.
     - Clock pairs of 2 x 2 um.
     - Clock pairs of 6 x 2 um.
   * - div2_cml decayed to its balanced point and did not divide.
     - The hold pair's gain with a body-raised threshold was about 0.4.
     - Hold pairs of 6 x 2 um and track pairs of 4 x 2 um.
   * - A noiseless run held div2_cml at its balanced point.
     - No noise in transient analysis.
     - Every deck presets the divider's outputs apart with .ic.
   * - div8 froze at ss_hot with a slave node at 0.88 V.
     - Charge sharing with the next master flipped a slave node that fed the next stage directly.
     - Each stage feeds the next through an inverter outside its keeper loop.
   * - div8's outputs took about 600 ps into 20 fF at ss_hot.
     - Minimum-size output stages.
     - Output buffers of 0.84 and 1.68 um.
   * - clk1g6's duty cycle was 48.0 %, and 44.6 % at ss and -40 C.
     - A 2:1 output driver, and each first inverter biased from its own output.
     - A 2.25:1 driver, and the first inverter biased from its path's third stage.

4 Phase detector, pump and filter
=================================

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The first reference amplifier of cp had no headroom.
     - Long pfets have a threshold near 1 V, with vicp at 0.3 VDD.
     - vicp at 4/36 of VDD with a pfet input pair.
   * - A 4 um up switch dropped 0.7 V at 400 uA.
     - Too narrow a switch.
     - 20 um.
   * - The dummy node sat 90 to 170 mV away from the output.
     - A plain unity-gain buffer could not absorb the up and down current difference.
     - A replica loop that trims the down current.
   * - The replica loop's mirror gave about 10 instead of 4.
     - Drain-voltage effects of short-channel devices.
     - Ratio and fixed base current balanced again.
   * - The pfd's up and down pulses lasted 1.2 ns.
     - Reset-delay inverters at L=0.5 um driving six gates.
     - Two inverters at L=0.15 um with a wide second stage, 250 ps at tt.
   * - The pump moved about -11 fC a cycle (-28 ps of phase).
     - A gap between the dummy switch opening and the output switch closing.
     - Skewed output drivers so that the switches overlap, about -2 fC.
   * - A mismatch sample gave 41 ps of static phase error at V_lo.
     - The replica loop's trim range of 10 % and its gain were too small.
     - A wider range, twice the gain and 14.5 pF on the dummy node, 17 to 18 ps for that sample.
   * - The reference amplifier's offset set Icp 8 % low at ss_hot.
     - Its pair had no drain headroom.
     - m0 three times wider and the pair at L=1 um, 3 mV of offset at every corner.
   * - C2 measured 0.67 pF.
     - The pump's and the clamp gates' capacitance add to the MIM.
     - The MIM trimmed to 0.5 pF.
   * - The clamp's native pair was in triode at V_hi (260 mV of error).
     - pfet diode loads of 1.1 V.
     - Native level-shift followers and wide short loads.
   * - The clamp's output resistance was 830 Ohm at V_hi.
     - Output mirrors and gates too small.
     - 20x output mirrors and 30/60 um gates, 335 to 373 Ohm.
   * - With the pump off, vctrl stepped by about 0.1 V at the pfd's edges in the whole deck.
     - The steering switches kept following the pfd while the sources were off, so their floating
       source nodes shared charge with the filter.
     - A transmission gate, opened by en, between the switches and the output.
   * - With no mismatch the closed loop drifted to -28 ps at tt over 1.7 us, while pfd_cp gave
       -4 to -17 ps.
     - pfd_cp integrated part of one period. At enable the pump's sources came up from cut-off,
       which pulled vctrl by -47 mV and left C1 to recover through the loop's slow mode.
     - pfd_cp measures whole periods in periodic steady state, and the pump stays biased while
       disabled, so enable moves vctrl by 0.3 mV.
   * - With no mismatch the held output took -3.7 fC a period at V_mid.
     - The switches' source nodes settle inside the 250 ps reset pulse, and the down switch turned
       off later than the up switch.
     - The dn pull-down narrowed from 0.5 to 0.42 um.
   * - With the replica amplifier's loads at l=0.5, pfd_cp reached 60 ps at ss_hot, V_lo.
     - The amplifier's share of the down bias came from its own tail, which does not follow Icp.
     - Both sides mirrored four times into vbn with opposite signs, and loads of pfet_01v8_lvt.
   * - The closed loop still settled near -28 ps at tt where pfd_cp gave -4 to +6 ps.
     - fb reached the pfd with a 208 ps edge from div8 against 93 ps for clk_ref.
     - fb driven through refbuf's tapered output stage.

5 Controller and model
======================

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The trim rule clamped a code of 17 to 15 and rounded halves to even.
     - The rule was written on exact frequencies.
     - An integer rule on quantised counts, shared by the benches and the controller.
   * - A stopped divider read as exactly 3.2 GHz.
     - A still Johnson state unwraps to eight steps a reference cycle.
     - Every fine count is checked against the fb counter, and a disagreement fails calibration.
   * - The first synthesis drew 3.0 mW at 100 MHz against 1 mW.
     - About 590 flops, each clocked every cycle.
     - Clock gates on five groups and a 10-bit Gray fb counter, 0.66 mW while locked before the
       clock tree (netlist estimate).
   * - Icarus's $isunknown returned 1 for a concatenation of known bits.
     - A simulator fault.
     - Unknown bits are found by XOR reduction.
   * - With rst_n at 0 from time zero the fb-domain flops stayed unknown in Icarus.
     - No negative edge, and no fb clock while en is low.
     - The testbenches drive rst_n from 1 to 0 after time zero.
   * - The model's divide-ratio assertion read 31 or 33 at a band change.
     - It counted VCO edges between delayed fb edges.
     - It counts against the divider's state before its output delay.
   * - The model's pump node went below 0 V with a stopped reference.
     - The model had no pump compliance.
     - The pump node is held at the rail while the pump pushes into it.
   * - The trim unit's slope came out negative for three bands at ff_cold.
     - Each band was fitted alone, and one code's difference is near the VCO bench's resolution.
     - One cube-law scale fitted over all bands.
   * - The first model comparison at tt missed by 47.9 % of the step.
     - The transistor loop ran fast for three cycles after the pump was enabled.
     - The pump stays biased while disabled.
   * - The first ISF put the tail's mean sensitivity at half its value.
     - The phase was read 2 cycles after each kick, while the amplitude still settled.
     - Kicks 12 cycles apart, read 8 to 11 cycles after each.
   * - The first routed layout drew 1.82 mW at 100 MHz against 1 mW (logic_flow, typical Liberty,
       activities from the routed netlist's cold start).
     - The stock flow built the clock tree from 79 clkbuf_16 cells, with delay buffers and dummy
       loads for balance.
     - clkbuf_2 and clkbuf_4 in clusters of up to 40 sinks, without dummy loads, for 1.19 mW.
   * - That layout still drew 1.19 mW averaged over the cold start and 5 us of lock (logic_flow as
       above).
     - The tree still held ten delay buffers behind the clock gates, 78 uW, and the core at 45 %
       utilisation gave long clock nets. The cold start's calibration also toggles more than
       locked operation, which is what the analog power row is taken in.
     - CTS with -no_insertion_delay and the core at 60 % utilisation, and the power taken over
       10 us held in lock with the serial port idle: 0.973 mW (3106 cells, setup slack 0.70 ns,
       hold slack 0.12 ns).
   * - Calibration failed at ff, 1.89 V, 90 C with high passives (crossing ff_warm_rc_high,
       blocks bench, extracted core). At code 8 band 3 ran 3184.2 to 3263.5 MHz and band 4
       3136.4 to 3215.3 MHz, so 3.2 GHz lay at 0.20 and 0.81 of their spans. The search kept
       band 3, the trim moved to band 4, and the second miss set cal_fail. The same gap failed
       ss_cold and, on an earlier release, ff_hot_drift.
     - A band was kept only with 3.2 GHz a quarter of its span inside, which needs adjacent bands
       to overlap by half a span. The spans stay near 80 MHz, while the steps grow to 46 MHz near
       band 0 and 51 to 53 MHz at the carry from band 7 to band 8.
     - Where neither band holds the quarter, the controller and the Python rule keep the one with
       3.2 GHz deeper inside, if it lies a sixteenth of the span inside with a code in range. The
       model judges the loop over that wider window.
   * - With that change the routed controller had two antenna violations after detailed routing
       (logic_flow on one core), and 0.993 mW while locked where the thin and margin flags were
       decoded from the trim's span registers without a register of their own.
     - Global routing's repair had left none, and the repair after detailed routing is left out.
       The decoded flags lay on a path of two comparisons into the sequencer, with 0.305 ns of
       setup slack, and the layout came out at 33,385 um2 against 32,902 um2 with them registered.
     - The flags are registered with the move flags, and global routing's repair keeps a margin
       of 30 % on every ratio (10 % left the same two violations): no violation, 0.977 mW.

6 Closed loop
=============

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - With the coupled varactor array, 2.2 us of the whole transistor deck took about 64 CPU
       minutes a corner.
     - The array's 44 res_xhigh_po models and the larger tank deck make every time point about
       three times dearer.
     - The specification's two-run form: a settling run with behavioural oscillator and dividers,
       then ten cycles of the whole deck started in lock.
   * - The transistor run's output ran 140 to 249 ppm off over its locked cycles.
     - Only vctrl, the pump node, C1 and the replica node were handed over, so the replica loop
       started from another operating point and pumped about 12 fC a cycle.
     - Every node of cp, lf and bias is handed over from the settling run's last point, 6 to
       40 ppm.
   * - phase_drift missed at tt (1.27 ps) and ss_hot (1.51 ps).
     - The loop's slow mode (0.6 to 0.9 us) still decayed at the end of a 2.2 us settling run.
     - The settling run lasts 3.5 us, 0.09 to 0.31 ps.
   * - A preset changed the dividers' start-up state and moved fb by 2.5 ns at tt.
     - The dividers' operating point depends on the preset.
     - An aligning run from the transistor run's own preset state places the reference.
   * - With the replica amplifier's inputs swapped, two of 24 pfd_cp samples stopped with an
       error, so the planted fault was not counted as caught.
     - pfd_cp refused a net charge that rises as fb moves late.
     - Such a level is counted by the row pump_charge_slope, and its zero is still printed.
   * - The lumped filter missed the AC run of lf by 5.1 % at 100 MHz at ss_hot.
     - The coupled varactors load vctrl through their bias resistors and switches, which a single
       C3 does not follow at 100 MHz.
     - The fit and its 3 % check cover 10 kHz to 30 MHz, where the loop figures are read, and the
       spur takes the measured transimpedance at 100 MHz.

7 Layout of the VCO core
========================

These failures were met while vco_core was drawn by layout/vco_core.py and checked with signoff's
DRC (the kit's KLayout deck and Magic's full rules) and LVS (Magic and netgen).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - urpm.1a slivers between side-by-side bias resistors.
     - Each resistor had its own urpm marker, and the markers overlapped.
     - One marker covers each row of resistors.
   * - m1.2 and m2.2 at the bank's source columns.
     - Via boxes stood out below met1, and the gate-line via stack lay 0.12 um from the vss line.
     - The vss line was raised.
   * - li.3 at the centre line.
     - The two sides' substrate taps left an 80 nm gap at x = 0.
     - A bridge piece joins them.
   * - via3.1 on a bank's tank-line stack.
     - The stack's via3 overlapped the dummy's tie via3, which made cuts that are not rectangles.
     - That stack stops at via2.
   * - Magic's capm.11 between dummy MIMs.
     - Adjacent dummies with their own plates lay 1.34 um from unrelated met3.
     - One plate covers each run of dummies.
   * - Magic's MIM contact width error.
     - via4 stacked over via3 on capm.
     - via4 sits only in the gaps between MIMs.
   * - nsdm.1, psdm.1 and m3.2 in the switch cell.
     - 50 nm implant gaps, and a metal column that ended 0.2 um short of a via stack.
     - One implant covers each half of the cell, and the columns run full height.
   * - rpm.2 and nwell.2a in the damping rows.
     - Resistors 0.8 um apart and wells 1.14 um apart.
     - The resistors were moved apart and the wells merged.
   * - Every port shorted to the substrate.
     - A reused loop variable put the bias block on top of varactor row 2.
     - The array's top is kept in its own variable.
   * - LVS saw twice the bias resistor width in the always-on group.
     - The group spans two rows, and each row had its own resistors.
     - One set of resistors, with the plates joined through the inner dummy column.
   * - The extracted core ran 5.5 % slow at tt (band 0 at V_mid 3.253 GHz against 3.442 GHz on
       the schematic with its estimated wire loads).
     - The varactor gate plates carry about 2.5 fF each against the 1 fF a group half that the
       schematic estimated, and the tank nets carry 121 fF to vss and 48 fF to tail.
     - The fixed MIM went from 21.35 um to 18 um square. The core bench then gave band 0 at V_hi
       3481.4 MHz and band 15 at V_lo 2880.8 MHz at tt (3484.0 and 2889.8 on the schematic).
   * - A VCO run on Magic's netlist took 34 s of CPU against about 11 s on the schematic (band 0
       at V_hi, tt).
     - Magic writes every finger as its own transistor, 930 instances in all.
     - make extract folds fingers alike in nodes and sizes into one instance with m=N, a finger
       drawn source-first together with its mirror (224 instances). The same run then takes 12 s
       and gives the same frequency to 1e-8, and core_coverage was 131.79 MHz at ss_hot either way.

   * - The KVCO spread over all corners was 1.403 on the extracted core (124.6 MHz/V at ss_hot
       band 0, 88.8 MHz/V at ff_cold band 15), against 1.345 on the schematic.
     - The varactor's accumulation edge lies at about +0.35 V of gate-to-well voltage at ss_hot and
       +0.12 V at ff_cold, and the replica follows the pfet threshold, not that edge. With the
       extracted gate plates the upper edge at ff_cold sat past V_hi, where the top step lost its
       slope (0.932 of the secant), and the lower edge at ss_hot made a hump below V_mid (1.175).
     - The bias string's taps moved up, vbl by about 40 mV and vbh by about 20 mV (xrt, xrm, xrb
       22.2, 71.05 and 17.76 um, the same total). The spread is 1.303, with the ff_cold oxide at
       1.551 V against 1.6 V (blocks VCO part, extracted, three corners).
   * - The jitter estimate stopped at tt on the extracted core: the crossings around one kick did
       not fit (0.129 ps against 0.1 ps).
     - With the extracted tank's period a zero crossing fell inside the kick's 8 ps pulse and was
       counted as a crossing before the kick.
     - A crossing less than half the pulse before the kick's centre counts as after it. The same
       record then fits at every kick.

8 Coil loss over the corners
============================

The coil's series resistance was first a fixed 2.0106 Ohm a half, which gives Q = 10 at 3.2 GHz at tt
and 27 C. It now follows the kit's met5 sheet resistance and temperature coefficients, so a half has
3.135 Ohm at ss_hot (Q = 6.4) and 1.221 Ohm at ff_cold (Q = 16.5).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The tank's loss was that of tt at every corner, so ss_hot was simulated with too little loss
       and ff_cold with too much.
     - The coil's series resistor was a fixed value.
     - The resistor is computed from sw_sky130_fd_pr__res_generic_m5_rs,
       tc1sky130_fd_pr__res_generic_m5 and tc2sky130_fd_pr__res_generic_m5 of the corner's header.

The table below compares the VCO figures before the change (Snib datasheet, section 2.2) with the
blocks bench's VCO and support parts on the extracted core after it, run at each corner in a
configuration that holds those parts alone. tt is unchanged, because the resistance there is the
same. At ff_cold the bench's settling check stops the run (section 9), so those figures come from a
run with that check at 1e-3 instead of 5e-4.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_hot, before and after
     - ff_cold, before and after
   * - Smallest single-ended peak swing
     - 331 and 211 mV
     - 398 and 524 mV
   * - Highest tank node
     - 1.559 and 1.421 V
     - 1.457 and 1.597 V
   * - Varactor oxide, gate to well
     - 1.502 and 1.431 V
     - 1.551 and 1.666 V
   * - Centre-tap voltage
     - 1.083 and 1.084 V
     - 1.017 and 1.017 V
   * - Tail drain voltage
     - 0.393 and 0.334 V
     - 0.400 and 0.429 V
   * - Local KVCO
     - 99.4 to 122.0 and 90.7 to 113.3 MHz/V
     - 93.6 to 109.6 and 88.0 to 112.9 MHz/V
   * - Local KVCO spread
     - 1.227 and 1.250
     - 1.170 and 1.283
   * - Tuning range
     - 2.773 to 3.401 and 2.730 to 3.411 GHz
     - 2.983 to 3.565 and 2.951 to 3.511 GHz
   * - Smallest band overlap
     - 29.3 and 28.7 MHz
     - 23.5 and 3.8 MHz
   * - Trim codes chosen
     - 9 to 10 and 4 to 6
     - 6 to 7 and 9 to 11

The KVCO spread over the three corners is 1.288 (113.3 over 88.0 MHz/V) against 1.303 before.

9 Open
======

The failures below are not fixed yet. Each stands in signoff/pending with its figure. The figures
at the corner crossings come from make crossings with the extracted core, as given in Snib corner
crossings, section 2, as they stood with the fixed coil of section 8, before the quiet reference
and the amplitude loop of section 10. On this release make crossings has run again at ss_cold,
ff_hot_drift, ss_hot_rc_low and ff_cold_rc_high, where the tap, tail, swing, peak, oxide and KVCO
rows now hold, and the calibration at ff_hot_drift with them (Snib corner crossings, section 3).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Next step
   * - At the corner crossings the VCO's tail current runs from 2.41 mA (ss_cold) to 6.23 mA
       (ss_hot_rc_low). The tank then peaks at 1.749 V with 1.604 V of oxide at ss_hot_rc_low and
       at 1.774 V with 1.700 V of oxide at ff_hot_drift, and band 15 swings only 212 mV peak at
       ss_cold, 234 mV at ff_cold_rc_high and 283 mV at tt_rc_high.
     - The beta multiplier's current follows mobility and resistance, which cancel only at the
       three corners.
     - Amplitude regulation, a tail set by a peak detector against a VDD fraction (not built).
   * - Where the swing is low the KVCO spread misses, 2.004 at ss_cold, 1.770 at ff_cold_rc_high
       and 1.362 at tt_rc_high, with the largest KVCO at 146.4 and 143.6 MHz/V at the first two.
     - The varactors see the swing-averaged C-V curve, which at 0.21 to 0.28 V peak is steep near
       V_mid and flat towards V_lo and V_hi, so the local slope leaves the trimmed secant (0.684
       to 1.366 of it at ss_cold).
     - Amplitude regulation as above (not built). Where band 15 swings 484 mV peak or more the
       crossings give a spread of 1.21 to 1.30.
   * - With the corner-following coil band 15 swings 211 mV peak at ss_hot against 300 mV (blocks
       VCO part, extracted core).
     - Q falls to 6.4 at 125 C with high passives, while the beta-multiplier tail stays near 4.1 mA.
     - Amplitude regulation as above (not built).
   * - With the corner-following coil the VCO bench stops at ff_cold, because band 8 at V_mid plus
       0.25 V runs at 3.1930 GHz and then 3.1914 GHz in the two halves of its window.
     - At Q = 16.5 the swing is 0.52 to 0.59 V peak, and the frequency of every level of bands 8
       to 10 still falls by 3.9e-4 to 5.1e-4 across the window against the 5e-4 check.
     - Amplitude regulation as above, or a longer settling time before the window, checked against
       the measurement rules (not built).
   * - With the check at 1e-3, ff_cold then gives 3.8 MHz of overlap between bands 7 and 8 against
       10 MHz, a calibration failure on band 8, and 1.666 V of varactor oxide against 1.6 V.
     - The larger swing, which raises the oxide, lowers the range by 32 MHz at its bottom and 54 MHz
       at its top and moves the trim to codes 9 to 11. How it closes the bit-3 carry was not
       examined further.
     - Amplitude regulation as above (not built).
   * - The centre tap leaves 1.0 to 1.1 V at five of the seven crossings, from 0.911 V at ss_cold
       to 1.200 V at ff_hot_drift.
     - The reference adds a beta-multiplier I x R share to a VDD fraction. The share falls as
       resistance and mobility rise, so it offsets VDD only at the three corners, where supply,
       passives and temperature move together.
     - A tap reference that follows neither the passives nor mobility, such as a bandgap on the
       kit's pnp_05v5 scaled to 1.05 V (not built).
   * - The tail's drain is 0.171 V at ss_cold against 0.25 V.
     - The pair's threshold at ss and -40 C, with the tap 89 mV under its window.
     - Tail headroom sized at ss and -40 C together with a tap that holds 1.0 V there (not
       built).
   * - The clamp buffer's output resistance is 894 Ohm at ss_cold against 500 Ohm, and it leaves
       C1 50 mV from its level after 0.3 us.
     - The buffer runs on the beta line (3.64 uA a unit at ss_cold) with slow devices at -40 C
       and 1.71 V. At ff_cold_rc_high, on 3.43 uA, it gives 441 Ohm, so the devices' speed
       matters as well as the current. This was not examined further.
     - Size the clamp's output stage at ss_cold, or feed it from a V/R line, which spreads 21.9
       to 29.2 uA over the crossings (not built).
   * - The model stopped at ss_cold because the lumped R1 C1 C2 R3 C3 missed the AC run of lf by
       4.4 % at vctrl 1.024 V, against its 3 %, so no loop row was printed there.
     - Not established. The coupled varactors' bias resistors, which bend the response above the
       fit band at the three corners, are the likely cause at high passives and -40 C.
     - Read the fit's residual at ss_cold, then fit a lower band or model the varactors' load
       (not built). In make crossings at ss_cold on the release with the deeper-band choice the
       fit held, 0.97 % over levels of 0.461 to 1.1875 V, so the case is not reproduced there.
   * - With the band and trim calibrated at ff, 1.89 V, -40 C, the loop loses lock at 125 C, where
       the held band's top lies 42.6 MHz below 3.2 GHz. At ss the lock point holds but uses the
       whole 20 MHz reserve of the calibration's window (Snib temperature drift).
     - The held band moves by about 71 MHz at ff and 20 to 23 MHz at ss from one end of the
       temperature range to the other. The varactor string and the tail hang on the beta
       multiplier's current.
     - A V/R mirror of its own for the varactor string (design review, case B5), then make drift
       on blocks runs of the extracted core.
   * - The clamp release moves vctrl by up to 6.7 mV at ff_cold.
     - Channel charge of the clamp's output gates in lf.
     - Smaller or complementary output gates.
   * - CI took 110 minutes and 493 CPU minutes on 8 cores with the extracted core, 39 minutes
       and 201 CPU minutes once each planted fault had three cores, and 49 minutes and 232 CPU
       minutes with the quiet reference and the amplitude loop. It now takes 38 minutes and 266
       CPU minutes against the 150 CPU minutes aimed at.
     - The coupled array doubled the cost of every VCO simulation, and the amplitude loop's
       presets, step and noise decks doubled each blocks run again. The blocks run at tt ran its
       parts one after the other, and fault_c2_value ran blocks again at every corner.
     - fault_c2_value fails the short filter bench, the blocks bench runs its last parts side by
       side and the pump bench its three levels, which brought the wall time under 45 minutes.
       For the CPU time, fewer VCO curve points or cheaper presets, checked against the
       measurement rules (not built).
   * - The supply pushing at ss_hot is -14.95 MHz/V against 10 MHz/V either way, while tt and
       ff_cold give -1.51 and -1.88 MHz/V.
     - amp_reg's reference mirror xps (w=4 l=2) has 0.25 V across it at 1.71 V and leaves
       saturation at ss and 125 C, so the amplitude reference, and with it the swing at the lock
       band, follows VDD by about 110 mV/V.
     - xpr and xps at w=32 l=4 with r2 at 35.0 um give -4.40 and -2.48 MHz/V at ss_hot and
       ff_cold and a swing of 409 to 442 and 361 to 422 mV there, but at tt the VCO decks of bands
       1 and 3 find no sound operating point with either homotopy (section 10). Band 3's source
       stepping meets an overflow in a kit resistor inside a homotopy that completes, which the
       log reader counts as an error. The same failed first time point in qref's pnp appears on
       band 1 with the present mirror at tt and 1.89 V (make crossings), so the fault lies in the
       operating point of qref inside the VCO deck rather than in the mirror. Since every VCO
       deck starts from its band's own operating point, checked node by node (section 11), every
       band at tt finds it with the wider mirror, and the mirror lands: -0.61, -4.40 and
       -2.48 MHz/V at tt, ss_hot and ff_cold, with the swing at 379 to 425, 409 to 442 and 361 to
       422 mV (blocks at each corner, extracted core, before the release's CI). The same decks
       with the few nodesets of a cold start and the wider mirror also found a sound operating
       point on band 1 at tt (scratch decks), so the failure of the release before was not
       reproduced, and whether the kit resistor's high-voltage solution caused it stays open.
   * - Each VCO level is read 2.6 to 5.2 ns after its own start. Over the next 50 ns band 6 at
       V_mid and tt falls by 667 ppm in frequency and 6.5 % in swing, against the 50 ppm the
       settling check allows.
     - When the oscillation starts, the pair's source node rises from 0.40 to 0.42 V and pushes
       the tail mirror's gate about 8 mV through its drain-to-gate capacitance, and the 15 ns
       filter on that gate takes the tail current, the swing and the tap back over about 40 ns.
     - Start every level from the mean state of a 40 ns run on the anchor bands, with the pair's
       source node and the tail mirror's input among the nodes set. A trial of that start gives
       +38.1 ppm over 50 ns at tt (blocks, extracted core), but lowers the swing by 25 to 30 mV on every band and doubles
       the VCO part's CPU time, so it must land with a new trim of r2 and within CI's time.

10 Quiet reference and amplitude loop
=====================================

The quiet reference, the amplitude loop and the corner-following coil were first built on a
development line and held back (Snib design review, section 7). The table gives the failures met
on that line, at its release and before it, with their causes and fixes. The figures come from
`signoff sim signoff/snib.toml blocks --corner C` (extracted core among schematic blocks), from
the mismatch bench, or from short decks of the block named in the row.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The coil's loss was that of tt at every corner. With the series resistance taken from the
       kit's met5 sheet resistance and temperature coefficients (3.135 Ohm a half at ss_hot,
       1.221 Ohm at ff_cold), band 15 swung 211 mV at ss_hot and the oxide reached 1.666 V at
       ff_cold on the fixed tail.
     - The coil's resistor was a fixed value.
     - The corner-following coil came in together with the amplitude loop, which holds the swing.
   * - The random-jitter estimate at tt was 2.04 ps against 1.5 ps. The tail line took 1.33 ps,
       the amplitude loop 1.17 ps and the quiet rail 0.95 ps.
     - The bandgap amplifier's loads and the core resistors carried their noise onto ibase and vq.
       The tail line ran on units of 3.64 uA mirrored 200 times. The integrator and the detector
       were held open in .noise, so the loop's own correction was missing.
     - The bandgap runs at 40 uA a branch with large matched devices, and ibase's mirror gate is
       filtered at 80 kHz. The tail line's sinks take a gate filtered at 0.13 MHz and four times
       the current into four diode units. The tail deck of the noise estimate closes the
       amplitude loop around the preset's own tank fit.
   * - With the loop closed, the tail line still gave 1.22 ps.
     - The amplitude loop raises the noise just above its 1.2 MHz crossover, near the PLL's
       bandwidth.
     - The line itself is filtered and scaled, as in the row above, rather than left to the loop.
   * - Under fixed-seed mismatch vq spread with a sigma of 72 mV at tt, and the tap ran 0.994 to
       1.108 V against 1.0 to 1.1 V.
     - The amplifier pair's offset reached vq with a gain of about 29 (half-VBE taps, a 1:8 pnp
       ratio and vq = 2 vbg).
     - A 1:48 pnp ratio divides that gain by 1.86, and the pair (512 um2), loads (L = 8 um) and
       core mirrors (144 um2) are sized for matching. The sigma is 11 to 13 mV.
   * - With large matched devices at 10 uA a branch the bandgap loop rang for more than 5 us
       (phase margin -26 deg), and with more compensation the core started after the filter's
       bypass had ended.
     - The devices' gate capacitance put poles at 1 to 3 MHz, and the start-up kick was weak.
     - 40 uA a branch, 24 pF with a 1.35 kOhm zero, and a kick of w=4 l=0.5.
   * - Long loads left the pair in triode at ff, 125 C, with a loop gain of 18 dB and 18 mV/V of
       pushing on vq.
     - The loads' gate-source voltage left the pair no drain room.
     - Loads of w=48 l=8, whose offset still falls as 1/L.
   * - Filters of 8 and 16 us on the reference gave taps of 0.95 V in 3 of 8 mismatch samples at
       ff_cold.
     - Where source stepping fails, ngspice falls back on a 10 us transient and keeps the state
       of slower nodes at its end.
     - Every filter of qref keeps its time constant near 2 us.
   * - A pfet in the bypass of the tail line's gate filter made the operating point overflow in
       vco_tail's bleed resistor at ss_hot.
     - A wild iterate of the operating-point search.
     - An nfet alone passes ibase during the start.
   * - A 5 pF capacitor on the steering reference delayed the swing's settling to 2.06 us.
     - The reference's RC follows the start.
     - Removed.
   * - Source stepping failed on the oscillator decks at ss_hot and ff_cold, and ngspice fell back
       on its transient operating point. A support deck at ss_hot ran over 35 minutes and a
       preset at ff_cold over 15 minutes.
     - The .ic on the divider's outputs. Without it source stepping alone still failed on about
       half of the trial decks at ff_cold.
     - The divider's latch is tipped by a 1 mA, 100 ps pulse, and gmin stepping runs ahead of
       source stepping (section 1).
   * - With a wider reference mirror in amp_reg (section 9) the VCO part stopped at tt on band 1:
       once with the tank at 0.455 V, the tap at 0.556 V and 100 mA through it, so the level never
       oscillated, and once on a failed first time point in qref's pnp. The second also appears
       with the present mirror at tt and 1.89 V.
     - Gmin stepping ended on a dead or failed operating point.
     - A VCO deck that fails, or has a level that does not oscillate, runs again in a folder of
       its own with source stepping alone. Both failures stand if the second run fails too.
   * - With the same mirror one mismatch sample at ss_hot gave a tail ceiling of 0.46 mA, under
       its floor, with the tail line's output at -0.68 V.
     - The op that follows the one before settled on a state that no supply can hold.
     - A nodeset of 0.8 V on the tail line's output, as in the VCO decks.

11 Cost of the sign-off
=======================

These failures were met while CI's CPU time was cut (Snib design review, section 5, S5). The
figures come from scratch runs of the benches' own decks and from the clean-clone CI runs named in
the datasheet's section 6.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - With the amplitude step moved to 0.6 us after the start and read for 1.0 us, the clean-clone
       run gave 1.55 % of overshoot and a 0.41 MHz crossover at ss_hot, against 0.29 % and
       0.34 MHz before; tt and ff_cold held within 0.01 %.
     - At ss_hot the loop is still moving from its preset at 1.0 us (the tank model's envelope
       falls from 0.427 to 0.393 V by then and reaches 0.379 V at 3 us) and answers slowly, so
       the shorter run read it less settled. The scratch runs that chose the timing covered tt
       and ff_cold only.
     - The step is back at 1.0 us and is read for 2.0 us; only the time step went from 5 to
       10 ps, which moves the three corners' figures by less than 0.0001 % of overshoot. That
       the ss_hot loop still moves at the step stands in signoff/pending.
   * - A longer largest time step for the loop bench's settling run at ff_cold (60 ps against
       30 ps) took 990 s of CPU against 626 s, and 100 ps ran for over 20 minutes.
     - ngspice rejects and retries more steps at the pfd's and pump's edges.
     - Not taken: the settling run keeps 30 ps.
   * - The noise part's kick run at 100 steps a cycle instead of 200 (scratch run of its own deck
       at tt) took 246 s against 519 s, but moved the DC term of the tail's ISF by 11 %, the DC
       term of the tank's by a factor of 4 and the lock point's frequency by 250 ppm; the rms
       ISF moved by 0.06 and 1.2 %.
     - The DC terms, which carry the flicker noise's upconversion, need the finer step.
     - Not taken: the kick run keeps 200 steps a cycle.

   * - The pfd_cp bench took 54 to 60 CPU seconds a sample (scratch runs base_tt and
       base_corners, samples 1 and 2 at every corner), nearly all of it in nine transient runs of
       31 ns at a 10 ps step.
     - Each run went on for 7 ns past the pump's last activity, because its periods were measured
       from 1 ns before a reference edge. After the third edge the pump is quiet within 2 ns
       (0.002 fC more follows at ss_hot).
     - The window levels' runs stop 2 ns after their third reference edge and compare the two
       whole periods that end there (scratch runs final_tt and final_corners). Every figure
       moved by at most 0.032 ps and 0.011 dB, against the 0.1 fC (0.26 ps) settling bound and
       the 0.2 to 0.3 ps by which a 5 ps step moves the figures. Run side by side at tt
       (scratch runs ab_base_tt and ab_new_tt), a sample took 48.0 and 49.4 CPU seconds against
       58.4 and 59.8 s, so the bench stays above the 25 s aimed at.
   * - The KLU solver (scratch runs new1_tt and new1_corners) kept every tt figure to six digits
       and cut 12 % of the transient time, but at ss_hot sample 2 the hi zero run read 0.529 fC
       then 0.261 fC, so unsettled_runs became 1.
     - KLU reaches a different operating point within the tolerances, up to 0.6 mV at xcp.dum
       and xcp.su, and the pump's slow loops then move the first periods.
     - Not taken: the bench keeps the default solver. For the same reason a .nodeset of every
       node, which makes the operating point 7 Newton iterations instead of 1286 (0.5 s a
       run), was not taken either.
   * - Two periods a run instead of three (scratch runs p2 and p2s25 at tt sample 1) left the
       slope probes 0.94 fC apart against their 1 fC bound, and with the probes at 25 ps the mid
       zero run differed by 0.097 fC against its 0.1 fC bound.
     - The replica loop is still taking up the probes' charge in the second period.
     - Not taken: the runs keep three reference edges.
   * - A largest step of 100 ps with the step set by truncation error (scratch runs lte and lte1
       at tt sample 1) halved the transient time, but with trtol at 0.5 the probes' skew moved by
       0.7 ps, and with trtol at 0.1 the hi zero run read 0.138 fC between its periods. A largest
       step of 20 ps moved the mid zero run's charge from 0.32 to -0.97 fC.
     - With a fixed 10 ps step every period is integrated on the same time points, so their
       errors cancel in the settling check. A step chosen anew in each period does not.
     - Not taken: the runs keep the 10 ps step.
   * - Moving fb with alter instead of alterparam and a reset (scratch run ab3 at tt sample 1)
       gave the same figures but took 16.1 CPU seconds a level against 14.3 s with a reset
       before each run. Saving only the current and the two clocks changed nothing.
     - Without a reset each run is slower, so the parse it saves does not pay.
     - Not taken: each run still starts with alterparam and a reset.
   * - On one core the logic_flow bench took 10.4 minutes of wall time and 621 s of CPU, 611 s of
       it in the stock flow (scratch run of 056d3ab with FLOW_CORES=1), and 11.5 minutes in the
       two-core CI run, against 10, half of its 20-minute limit.
     - Global routing took 107 s and detailed routing 441 s. Each searched every pin's access
       points for about 95 s. The global router filled met1 to 48 %, so the detailed router's
       first pass left 1615 errors, mostly met1 shorts, and five passes of 14 to 92 s followed.
     - The detailed router takes the access points that global routing keeps in the database
       (-no_pin_access in DETAILED_ROUTE_ARGS), which alone gave the same routed DEF in 343 s
       instead of 441 s. Global routing holds back 0.8 of met1 instead of 0.2 (the design's own
       FASTROUTE_TCL), so the first pass leaves 939 errors and detailed routing takes 214 s. The
       bench then took 6.5 minutes and 392 s of CPU with 0 violations, 0.656 ns of setup slack,
       0.119 ns of hold slack and 0.971 mW. Two more runs, one of them with the antenna repair
       after routing left out (see below), gave the same databases at every stage and the same
       figures in 6.9 minutes and 401 s at the most.
   * - A met1 adjustment handed to the global routing stage alone, in a run from the tree's
       results, changed neither the guides nor the routing time.
     - The flow sources FASTROUTE_TCL in the floorplan stage and keeps the adjustments in the
       database.
     - The adjustment is set in the design's configuration, so every stage sees it.
   * - With 0.5 of met1 held back, the first pass left 1301 errors, detailed routing took 270 s
       and the bench 458 s of CPU, with 0.548 ns of setup slack and 0.967 mW (scratch run with
       the access points taken from the database).
     - met1 still carried 66 % of what was left of it, and the second and third passes each
       still found several hundred errors.
     - Not taken: 0.8.
   * - With 0.9 of met1 held back, the first pass left 851 errors, but 3 were still open after
       five passes, by which time detailed routing had taken longer than all of it at 0.8
       (scratch run as above).
     - met1 ran at 96 % of what was left of it, and the remaining errors need the slower
       passes that work on single errors.
     - Not taken: 0.8.
   * - In that run the antenna repair after routing added 2 diodes, and the router's second
       pass stopped on an assertion after 345 s of routing, so the bench failed.
     - With the access points taken from the database, the router has none for cells that
       its own session adds.
     - The repair after routing is left out (SKIP_ANTENNA_REPAIR_POST_DRT), so an antenna
       violation there is counted by the bench's check_antennas instead. Global routing's own
       repair still runs, and at 0.8 the repair after routing had found nothing to repair.
   * - The amplitude part took 296 s at tt (this tree's blocks run) and 299 and 302 s at ss_hot
       and ff_cold (scratch runs a0_ss_hot and a0_ff_cold), nearly all of it the step's 3.0 us
       at 10 ps, 0.89 ms a step. At ss_hot the step came while the loop was still moving.
     - bias and qref hold more than half the step deck's devices and give the loop only vq and
       ibase, which it never moves (scratch runs cost/base and cost/ideal: 0.33 ms a step without
       them). At ss_hot the tank model balances 41 mV of swing below the oscillator's preset
       (0.386 V against 0.427 V), which the loop needs more than 3 us to reach.
     - Taken: a secant over 40 ns runs with vint held finds the model's own balance, sources at
       the references' operating point replace bias and qref, and the step comes 0.1 us after
       the start and is read for 2.0 us. Scratch runs a1_tt, a1_ss_hot and a1_ff_cold on the
       blocks runs' folders took 99 s at each corner. The envelope stays within 20 uV of the
       old run's, and overshoot and crossover moved from 0.0015 to 0.0108 % and 1.0807 to
       1.0808 MHz at tt and from 9.630 to 9.639 % and 1.8767 to 1.8752 MHz at ff_cold. At
       ss_hot, now at rest at the step (0.007 % of the step in the last 50 ns), they moved
       from 0.294 to 0.298 % and 0.345 to 0.330 MHz.
   * - A 20 ps time step for the whole step deck (scratch run cost/c20) took half the CPU of
       10 ps.
     - The detector's drive would be followed at 16 points a cycle.
     - Not taken: without bias and qref the step fits the CPU aimed at, and keeps 10 ps.
   * - The ISF's DC terms read from steps of DC current after the vpark step (200 uA across the
       tank and 50 uA into the tail), with 12 and 10 kicks at 100 steps a cycle (scratch run
       n1), gave -4.95e10 rad/C for the tail against -6.27e10 from the same run's kicks.
     - The frequency in a 3 ns window still moves by up to 90 kHz a ns after the vpark step and
       by about 10 kHz a ns through the run, as much as the tank's step itself moves it.
     - Not taken.
   * - Kicks of alternate sign at 100 steps a cycle, 12 across the tank and 10 into the tail
       (scratch run n2), moved the tail's DC term from -5.87e10 to -6.59e10 rad/C,
       rj_bias_amplitude_ps from 0.420 to 0.471 and the tank's first harmonic by 2.5 %.
     - The DC term's error at 100 steps goes with the charge, so it is not a phase error at the
       kicks' corners, which alternate signs would cancel. With 12 kicks the tank's harmonics
       7 to 11 fold onto those fitted.
     - Not taken.
   * - The tank's 20 kicks at 100 steps a cycle and the tail's 10 in a run of their own at 200
       steps from 6 ns (scratch run n3) took 329 s, but 16 tail kicks in the same place (scratch
       run t16) read the tail's DC term as -7.27e10 rad/C against -5.69e10 (n3) and -5.87e10
       before.
     - In the first 40 ns the tap settles by 10 mV and the swing by 7 %, so kicks there scatter
       about the fit by up to 7.6e10 rad/C, against 0.4e10 once the tank's kicks have let it
       settle.
     - Not taken: the tail's kicks stay after the tank's in one run.
   * - With the kicks 11 cycles apart instead of 12 at 200 steps a cycle (scratch run n5), the
       tail's DC term moved by 3.1 % (rj_bias_amplitude_ps from 0.420 to 0.433),
       vco_flicker_corner_khz from 0.22 to 1.56 and vco_k_tap_mhz_per_v by 1.3 %. Against that
       run, 125 steps (scratch run n6) moved the tail's DC term by a further 5.2 %.
     - Both DC terms depend on where the kicks fall in the run's slow settling. The tank's lies
       within the fit's own scatter (about 1.5e10 rad/C, most of it the first kick's), and 3 %
       is the tail's own accuracy.
     - 125 steps is not taken. 150 steps, which moved the tail's term by 2.6 %, is taken.
   * - The noise part took 509 s at tt (this tree's blocks run), 390 s of it the kick run at 200
       steps a cycle, and each port instant ran .noise twice.
     - The kick run's cost goes with its steps (about 4 ms each), and a .noise run finds its
       operating point again.
     - Taken: the kick run at 150 steps a cycle with the kicks 11 cycles apart, and one .noise
       run at 10 kHz and the carrier for each port instant. Scratch run n7 on this tree's blocks
       run took 391 s beside other runs: rj_ps moved from 0.6429 to 0.6438 ps,
       rj_bias_amplitude_ps from 0.4197 to 0.4216 ps, vco_isf_rms from 0.7442 to 0.7471,
       vco_k_tap_mhz_per_v and vco_k_park_mhz_per_v by 1.4 and 1.0 %, and
       vco_flicker_corner_khz from 0.22 to 0.59, all within the spread of the row above. The
       part stays above the 300 s aimed at.
   * - Each VCO level found its operating point by gmin stepping from a few nodesets, 1.3 to 2.1 s
       of a level of about 6 s (scratch runs of the blocks deck of band 6 at tt), and the VCO part
       took about 1040 CPU seconds a corner alone.
     - Dynamic gmin stepping often fails on these decks before true gmin stepping succeeds, and
       every level repeats it.
     - One operating point a band at V_mid and the nominal code, with vint held at its preset as
       the level's .ic holds it, is set on every node of the band's decks as a nodeset, so each
       level takes a few Newton steps (0.1 s against 2.1 s). Every figure of the blocks bench at
       tt, ss_hot and ff_cold and of the loop bench at tt stayed within 2e-4 of the run before
       (the smallest local KVCO at tt moved from 104.768 to 104.789 MHz/V), and the VCO part
       took 790 to 840 CPU seconds beside other runs.
   * - A shorter measuring window of each VCO level (2.0 ns instead of 2.6 ns, or starting 0.4 to
       0.6 ns earlier), read again from the levels of the two-core CI run of dd29795, would have
       saved 10 to 25 % of the VCO part.
     - The lowest bands then hold too few cycles for the check that both halves agree, the
       frequencies move by up to 104 ppm and the swings by up to 3.7 mV, and one to three
       calibration counts change a corner.
     - Not taken: the window stays at 2.6 ns from 2.6 ns after the start.
   * - A start of every VCO level from a settled state (scratch runs of the blocks deck of band 6
       at tt): a 40 ns run with vint held at the preset read the mean of 24 nodes of tap_reg,
       amp_reg and vco_tail and the loop's input (+22 mV), and levels started from that state
       with vint moved by the input over the preset search's slope (-1.3 V/V) to 0.908 V still
       drifted +364 ppm at V_mid and +833 ppm at V_lo over 44 ns.
     - The moved vint changes the swing, so the tail's gate filter (about 20 ns) settles again,
       and each level has its own amplitude balance, about 13 mV of vint from V_mid's at the
       window's ends. A held vint a level also leaves the loop's input off zero.
     - Not taken: a settled start of its own for every level would need about 50 ns a level, about
       100 CPU minutes a corner. The levels keep their own start, and signoff/pending keeps the
       row with both attempts.
   * - A start of every VCO level from a settled state with the integrator held (scratch runs of
       the blocks deck of band 6 at tt, vint held at its preset of 0.8908 V by a source): from
       the operating point the level falls 900 ppm and settles within 4 ppm over the last 10 of
       110 ns, the tail's gate 6 mV lower and the tap 8 mV higher. Levels started from the
       mean of 28 nodes of that state, vint still held, moved -17, -71 and -117 ppm at V_lo,
       V_mid and V_hi over 44 ns.
     - The varactor gates still relax through 147 kOhm over about 0.15 us, and the tail's
       3.6 kOhm filter with the mirror's 9 pF takes about 40 ns with the integrator held. With
       that resistor shorted the level settles within about 20 ns to the same fall, and a 4 pF
       capacitor on the tail leaves -535 ppm still moving at 55 ns. A free integrator moves a
       level by about 36 ppm a millivolt of vint toward its own balance (the free and held runs
       at 55 ns).
     - Not taken: the settled run alone costs 136 CPU s a band, 36 CPU minutes a corner or 9 on
       the anchor bands, and still misses 50 ppm at V_mid and V_hi. signoff/pending keeps the row
       with three attempts.
   * - The loop bench's settling run took 552 s of CPU at ff_cold against 253 s at tt, over
       nearly the same 124,000 time points. Its first microsecond took 5.2 Newton iterations a
       time point at ff_cold and 3.4 at tt (scratch runs loop_ff30_1us and loop_s30_1us).
     - fb's source read the oscillator's phase node at the same time point. Near each fb edge,
       a move of that node within its own tolerance moves fb by more than fb's tolerance, so
       ngspice iterates again. In 0.2 us at ff_cold, fb as a function of time alone took 27,100
       iterations against 37,000 (loop_diag_timefb, loop_diag_base), and an integrating current
       1,000 or 10^6 times smaller changed nothing (loop_diag_i6, loop_diag_i9).
     - A matched lossless line from the phase node gives fb the chain's delay, so fb reads an
       earlier time point and the delay is exact rather than taken from the frequency at that
       moment. ff_cold takes 3.5 iterations a time point and 275 s in the bench (loop_tline_*
       at all three corners), and tt and ss_hot 249 and 243 s, as before within the spread of a
       shared machine. The largest phase error at ff_cold went from 7.96 to 6.32 ps, because two
       cycles of the old form jumped by 1.6 ps, and every other settling figure moved by less
       than 0.2 ps. Single cycles of the step's steep part moved by up to 4 ps, and the model's
       difference at ss_hot went from 15.1 to 15.7 % of the step.
   * - The loop bench ran the pump part's clamp and enable decks, whose figures only the blocks
       bench prints.
     - The loop bench called the whole pump part to get the model's inputs.
     - The loop bench runs the currents, reset pulse, filter and steady current alone. Its pump
       and divider runs take 66 s at tt against 81 s, and 72 s at ff_cold against 90 s.
   * - ngspice's bypass option cut the settling run's first microsecond at tt from 70 to 57 s
       (loop_byp1_1us), but at ff_cold its operating point met a singular matrix at qref's pnp
       and the loop ended 725 ps out of lock (loop_ffbyp_1us).
     - The operating point took 329,000 iterations and the run started from another state.
     - Not taken.
   * - Gear integration for the settling run's first microsecond at ff_cold took 128 s against
       105 s, with 1,529 rejected time points, and moved the mean phase error by 7 ps
       (loop_ffgear_1us).
     - Gear's truncation estimate rejects more steps at the pfd's and pump's edges.
     - Not taken: the settling run keeps trapezoidal integration.
   * - A 60 ps largest step at tt, with a pulse source placing a breakpoint 0.7 ns ahead of each
       reference edge at the pfd, took 58 s against 70 s for the first microsecond but rejected
       730 time points and moved the phase error by up to 19 ps (loop_s60m_1us).
     - The breakpoints cut the step ahead of the reference edges alone, and fb's edges and the
       pfd's reset still meet the longer step.
     - Not taken.
   * - With the delay line, a 45 ps largest step at tt took 54 s against 75 s for the first
       microsecond, but moved the first phase error by 5.6 ps and later ones by up to 5 ps
       (loop_tl45_1us_tt, loop_tl30_1us_tt).
     - fb's 80 ps edge is integrated in fewer and longer steps through its RC load.
     - Not taken: the settling run keeps 30 ps.
   * - fb from ngspice's digital oscillator (d_osc) through a DAC bridge took 19.3 s against
       22.3 s for 0.2 us at ff_cold, but rejected 987 time points and placed fb 0.6 ns early
       (loop_diag_dosc).
     - ngspice's d_osc ignores its rise and fall delays (a unit deck gave the same edges with 1 ps
       and 1 ns), and its edge events forced the rejected steps.
     - Not taken.
   * - Saving only the seven vectors that the aligning run reads took 47.8 s against 44.7 s at
       tt (loop_align_save, loop_align_base).
     - The whole deck's time goes to device evaluation (27 of 39 s), not to stored vectors.
     - Not taken.
   * - Reading the open loop's frequency from 15 to 30 ns instead of 15 to 40 ns would have
       allowed a 30 ns run, but the kept runs give -641 against -726 ppm at tt and -236 against
       -277 ppm at ff_cold.
     - The oscillator's frequency still moves by about 300 ppm between 10 and 40 ns.
     - Not taken: the open loop keeps 40 ns.
   * - Every pfd_cp level run found its own operating point by gmin stepping (1,450 to 1,970
       iterations, 1.1 to 1.5 s, nine runs a sample).
     - Nodesets alone let Newton stop at another point inside its tolerance (up to 40 uV at
       xcp.dum), which moved the probe charge by 0.01 fC and spe by several percent.
     - A start deck finds each level's operating point once by gmin stepping and writes every
       node, and the three levels run in one deck with every node pinned by .ic. Side by side
       at tt the samples took 54.0 CPU s against 59.9, with every figure identical at the three
       corners. Not taken: the first edge at 0.5 ns (figures moved by up to 4e-3), KLU (0.9 s a
       sample, inside the spread), and alter instead of a reset (six digits only).
   * - The reference part's sweep of vq against the supply took 41 to 57 CPU s a corner, every
       one of its 91 points a fresh gmin stepping.
     - Each DC point starts afresh, and a point's vq does not depend on the point before it.
     - 30 mV points, and 5 mV points only across the dropout edge: 21 points, with the pushing
       and dropout figures identical (8 to 16 s a corner).
   * - The amplitude presets of the VCO, pushing and noise parts started every held run from
       the few nodesets of a cold start.
     - Each held run repeated gmin stepping.
     - Every held run starts from a stored operating point of the oscillator (the VCO part's
       anchor and band operating points). With the sweep above, 50 to 65 CPU s a corner in
       paired runs, every blocks figure within 6.2e-4 of the run before (amp_vint_position_min
       at tt). Not taken: the support part's band-15 preset from the same start, which moved
       the amplitude step's overshoot by 2.6 % at ss_hot, and a shorter or coarser support run,
       which moved its figures by more than 1e-3.
   * - The loop bench's lock search took about 230 CPU s a corner, its held, search and
       calibration runs each from a cold start; pump_ripple ran only for the pfd's reset, the
       aligning run went on after its last edges and the transistor run's operating point took
       222 iterations.
     - Cold starts and runs whose figures were already in hand.
     - One operating point of band 0 starts every run of the search, under KLU; the model takes
       the reset from the steady pump run; the aligning run stops once the last edges have
       passed, and the transistor run starts from its printed solution (7 iterations). Side by
       side at tt the bench took 773.6 CPU s against 868.5. tt and ff_cold held within 1e-3
       except phase_drift_ps (0.1029 to 0.1043 ps). At ss_hot the settling figures moved by up
       to 6.5 % (settled phase 5.63 to 6.00 ps), as a 2 uV move of vctrl's start alone moves
       them in the deck before. Not taken: anchors found only where the search needs them,
       because the inner anchors' guesses need both ends.
