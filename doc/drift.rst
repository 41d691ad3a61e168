..
   ----------------------------------------------------------------------------
    drift.rst    loop after a temperature move with the codes held
   ----------------------------------------------------------------------------

=======================
Snib temperature drift
=======================

1 Design
========

The controller calibrates once after reset release and then holds its band and trim codes while lock
holds. These are the only calibrated codes. The die can then move over the whole -40 to 125 C range
with the loop running, and vctrl alone must follow. The held band must still reach 3.2 GHz inside the
control window V_lo to V_hi, and the loop must keep a bandwidth of 1.5 to 3 MHz and a phase margin of
at least 55 deg at its new lock point (the specification's loop rows). A loss of lock clears the lock
flag and, with auto_recal set, restarts the calibration, which interrupts the clock. The check is made
in the model, between two corners that share process, supply and passives and differ only in
temperature.

2 Method
========

model/drift.py reads two of the model's parameter sets, the calibration corner's and the run corner's,
as the blocks bench writes them (model/params.json of its model part). Each set holds the VCO curve of
every band at its own trim code, the trim unit's slope per band, the clamp levels, the pump currents,
the filter fitted at that corner's lock point and the divider delay.

The calibration runs on the first set with the rule of model/trim.py, started from the band nearest
3.2 GHz at V_mid, exactly as in the model part of the blocks bench. The counts at the nominal code come
from the model's own unit slope. The model's cold start with the RTL controller runs on the same set
and must pick the same band and trim, else the case fails. The codes are then held at the second set,
where the held band's curve is moved by the unit slope from that corner's trim code to the held one,
as the real-number model does.

The lock point is where the held curve crosses 3.2 GHz inside V_lo to V_hi. The window carries the
model's own lock window across the move. At the calibration corner the loop can sit anywhere between
the frequencies a sixteenth of the V_lo to V_hi span inside the band's two ends, because the
calibration keeps no band that holds 3.2 GHz closer to an end. It keeps a band a quarter of the span
inside where one does, and the deeper of two bands where neither does (Snib datasheet, section 4.4). Each of these points keeps its frequency at the
run corner, so the temperature is taken to move the curve and not the point's offset from it. The
window is then widened by 5 % of vctrl both ways for the supply, and bandwidth and phase margin are
read over it with Icp moved 5 % both ways. Pump currents, filter and divider delay are the run
corner's. The filter is the one fitted at the run corner's own lock point, because a parameter set
holds no other.

A calibration that fails at the first set prints cal_fail = 1 and fails the case. A case passes when
the held band reaches 3.2 GHz, the carried window stays inside the band's reach and the loop figures
meet the limits over the window. With the same set at both ends the check gives the
model part's own lock point, bandwidth, phase margin and window. On the blocks run at ff, 125 C,
1.71 V with low passives (`signoff sim benches/crossings.toml blocks --corner ff_hot`, extracted core)
it gave 0.889 V, 2.329 MHz, 63.36 deg and 0.586 to 1.001 V as that run printed. Over the window it gave
1.890 to 2.543 MHz and 62.25 deg where the run printed 1.892 to 2.538 MHz and 61.66 deg, because the
bench also fits the filter at the window's two ends.

`make drift` runs the four cases and fails on any miss. The table below gives its parameter sets,
each a make variable.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Variable
     - Corner
     - Default
   * - DRIFT_SS_COLD
     - ss, 1.71 V, -40 C, high R and C
     - build/crossings/ss_cold/spec/blocks/ss_cold/model/params.json
   * - DRIFT_SS_HOT
     - ss, 1.71 V, 125 C, high R and C
     - tests/cases/model_params_ss_hot.json
   * - DRIFT_FF_COLD
     - ff, 1.89 V, -40 C, low R and C
     - tests/cases/model_params_ff_cold.json
   * - DRIFT_FF_HOT
     - ff, 1.89 V, 125 C, low R and C
     - build/crossings/ff_hot_drift/spec/blocks/ff_hot_drift/model/params.json

The two build/crossings sets come from the blocks bench at the corners ss_cold and ff_hot_drift of
benches/crossings.toml (`signoff sim benches/crossings.toml blocks --corner CORNER --out
build/crossings/CORNER`). The two tests/cases sets are written by `make model-cases`.

3 Results
=========

The four cases have not run on parameter sets yet, because the blocks runs at ss_cold and ff_hot_drift
on the extracted core stopped in their model part and wrote none. At ss_cold the fitted R1 C1 C2 R3 C3
miss the loaded filter at 1.024 V by 4.4 %, where the fit allows 3 %. The VCO part of the same run
shows the tail starved at that corner, with 0.171 V on the tail drain, a smallest swing of 212 mV and
a local KVCO spread of 2.00. At ff_hot_drift the calibration fails at the corner itself (second span
miss at band 7). The ss_hot and ff_cold sets in tests/cases were rewritten from blocks runs of the
extracted core after the estimate below was made, and the estimate has not been run again on them.

4 Estimate from the VCO curves
==============================

The estimate below was made by a scratch run of the functions of model/drift.py, not by `make drift`,
when the calibration kept a band only a quarter of the span inside and the window was carried from
there.
It takes the VCO curves of the two blocks runs of section 3 (vco/vco_curves.csv, extracted core) with
their clamp levels, pump currents and divider delay, and the earlier tests/cases sets for ss_hot and
ff_cold (schematic VCO). Where a crossing corner is the run corner, the filter of its partner corner stands in
for the missing fit. The table gives the figures of each case.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Case
     - Band, trim
     - vctrl before, after
     - Margin to V_lo or V_hi
     - Bandwidth at lock
     - Phase margin at lock
     - Over the window
     - Lock
   * - ss, -40 to 125 C
     - 3, 9
     - 0.739, 0.536 V
     - 109 mV
     - 2.06 MHz
     - 65.4 deg
     - 1.97 to 2.47 MHz, 62.6 deg
     - holds, window leaves the band
   * - ss, 125 to -40 C
     - 4, 9
     - 0.928, 1.166 V
     - 21 mV
     - 2.08 MHz
     - 65.3 deg
     - 1.65 to 2.74 MHz, 60.4 deg
     - holds, window leaves the band
   * - ff, -40 to 125 C
     - 10, 4
     - 0.955 V, none
     -
     -
     -
     -
     - lost, band tops out 42.6 MHz below 3.2 GHz
   * - ff, 125 to -40 C
     -
     -
     -
     -
     -
     -
     - calibration fails at 125 C

The carried window of both ss cases runs past the band's end and is cut there, so its figures cover
only the part that the band reaches.

5 Analysis
==========

The held band's frequency at V_mid moves by +23.1 MHz from -40 to 125 C at ss (band 3, trim 9) and
by -20.0 MHz the other way (band 4, trim 9). Where a band holds the quarter, the calibration keeps
3.2 GHz at least a quarter of the 80 MHz span, 20 MHz, from either end, so a move of this size uses
the whole reserve. Where it keeps the deeper of two bands the reserve can be as small as 5 MHz. The lock point
itself holds, 109 mV from V_lo and 21 mV from V_hi (34 mV with the extracted core's band 4 and trim 10
at ss_hot from the datasheet's VCO table). A calibration that ends a quarter span from an end, or a
supply that moves after it, would leave 3.2 GHz outside the band. The trimmed secant moves by about
1 %, so the trim is not the limit at ss.

At ff the held band falls by 71 MHz at V_mid from -40 to 125 C (band 10, trim 4 of the schematic set),
and its secant falls from 93.1 to 83.3 MHz/V. Part of this is the change from the schematic to the
extracted core. The extracted core's lock band and trim at ff_cold in the datasheet's VCO table, band 9
and trim 6, reach only 3.186 GHz on the ff_hot_drift curves, 14 MHz short. Between extracted runs
alone, band 15 at V_lo and band 0 at V_hi lie at 2.983 and 3.565 GHz at ff_cold (datasheet) and at
2.953 and 3.505 GHz at ff_hot_drift, so temperature lowers the bands by 30 to 60 MHz at ff. At ss the
same ends lie at 2.773 and 3.401 GHz at ss_hot (datasheet) and at 2.738 and 3.382 GHz at ss_cold, 19 to
35 MHz lower when cold. A move larger than half the span cannot be held by any choice of band at
calibration, because the controller cannot tell at which end of the range it was calibrated. No change
to the calibration rule or window is therefore made.

The hot ff case fails earlier. At ff_hot_drift the step from band 7 to band 8 is 66 MHz at V_mid,
more than twice the neighbouring steps, because all four bank bits change there, and the two bands
overlap by only 13.4 MHz. 3.2 GHz lies 14 MHz below band 8's top and 0.6 MHz below band 7's bottom, so
neither band held it a quarter span inside and, with the rule of that time, the calibration ended
in cal_fail. The calibration now keeps the deeper of the two bands there, band 8 with 14 MHz of
reserve.

The move is the VCO's own, since the loop does not enter it. Case B5 of the design review gives one
cause. The varactor string hangs on the beta multiplier's current, whose temperature term moves each
half's offset by +0.129 V from -40 to 125 C, and the tail on the same line changes the swing that
averages the varactor curve. The remedy named there, a V/R mirror of its own for the string, is a
circuit change and is not made here. Until it is, each miss stands as a row in signoff/pending.
