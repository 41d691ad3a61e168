..
   ----------------------------------------------------------------------------
    failures.rst    design failures met, with cause and fix
   ----------------------------------------------------------------------------

=====================
Snib design failures
=====================

Each failure below was met in simulation of the schematic while the blocks were designed. Each entry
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
     - The bench uses source stepping (gminsteps=0).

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

5 Open
======

The failures below are not fixed yet. Each stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Next step
   * - The local KVCO spread at ss_hot is 1.92 against 1.35.
     - At 125 C the pfet's capacitance curve sits about 150 mV below the window, so the local slope
       runs from 148 to 77 MHz/V while the secant is trimmed flat.
     - A varactor bias that tracks temperature.
   * - The tank peaks at 1.607 V at ff_cold while band 15 swings only 0.312 V peak at ss_hot.
     - The tail current moves from 3.46 to 5.06 mA over the corners.
     - A tail reference that tracks the tank's loss, or a lower tap at ff_cold.
