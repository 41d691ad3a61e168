# Snib

Snib is a 3.2 GHz integer-N clock generator IP for a system on chip, on SKY130 at 1.8 V. It
multiplies a 100 MHz reference by 32 in a type-II, third-order charge-pump PLL around an NMOS
cross-coupled LC VCO. Each bit of the VCO's 4-bit MIM bank also switches varactor units, so the tuning
gain (KVCO) and the loop bandwidth stay flat from band to band. A 4-bit gain trim adds further units.
The controller snib_ctrl, clocked by the reference, finds the band, trims KVCO, detects lock and holds
the registers. The outputs are a 3.2 GHz differential CML clock, a 1.6 GHz CMOS clock, a lock flag and
a register readback. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and
the controller is synthesisable SystemVerilog.

## 1 Block diagram

Double lines are differential.

```
ref_in -- refbuf --+-- pfd -- cp -- lf -- vctrl --> vco_core ==== coil (centre tap <- tap_reg)
                   |    ^                             ||   tail <- vco_tail <- amp_reg (peak of p, n)
                   |    |                             ||==> outbuf ====> clk3g2_p/n
                   |    |                             ||==> div2_cml ==> cml2cmos --+--> clk1g6
                   |    +-- fb <-- div8 <-- div2_tspc <-----------------------------+
                   |                |  ph[3:0]
                   +--> clk_ref  snib_ctrl <-- rst_n, reg_sclk reg_csn reg_mosi --> reg_miso, lock
                                    +--> band[3:0] trim[3:0] cal_lo cal_mid cal_hi cp_en en
bias --> reference currents to every block
qref --> vq (quiet 1.60 V rail) --> lf ladder (V_lo V_mid V_hi V_icp), tap_reg reference,
                                    amp_reg reference, vco_core varactor bias string
     --> ibase (V/R base current of the VCO tail) --> amp_reg
```

The VCO's references are quiet. qref is a bandgap on the kit's pnp devices with a filtered
low-dropout rail, vq, of 1.60 V at every supply. Everything that sets the VCO's frequency or the
loop gain hangs on vq: the control window (fixed at 0.4275, 0.8075 and 1.1875 V), V_icp, the tap's
reference and vco_core's varactor bias string, whose supply pin is tied to vq. amp_reg holds the
tank's single-ended peak swing near 0.40 V on every band and corner. A peak detector on p and n,
referred to a replica of itself at the tap, is compared with a ratio of like resistors on vq, and
an integrator steers the tail line from 0.2 to about 1.75 times its base current, never more.
The bands, the corners and the coil's loss, which follows the kit's top metal, need a span of
about 3.6 to 1 from the loop.

Each varactor unit is a pair of pfet_01v8 halves whose gates are MIM-coupled to the tank and biased
through res_xhigh_po about 0.65 V apart, around a level that follows a pfet replica inside vco_core.
The replica tracks the unit's C-V edge over temperature and process, and the two offset halves make
the swing-averaged curve nearly straight over the control window. The local KVCO therefore stays
within about 0.92 to 1.18 of the trimmed secant at every corner.

## 2 Results

Each figure below names its source: the model (loop equations and the real-number model on
parameters measured at the corner), the schematic (ngspice on the kit's models, with junction areas
and estimated wire loads) or the extracted layout. vco_core is drawn (section 5), and every bench
that holds it simulates its extracted netlist with the other blocks as schematics, so "extracted" in
the tables below means the extracted core among schematic blocks. The figures are those of the CI
run of section 6.2, which runs every bench once a corner after `make extract` on a clean clone of this
release's tree, and `signoff sim signoff/snib.toml BENCH --corner CORNER` repeats one of its runs.

### 2.1 Summary

The table gives every row of the specification at its worst sign-off corner (tt, ss_hot or
ff_cold). The figures with the extracted core come from the runs named in sections 2.2 to 2.7.

| Row | Worst figure | Corner | Limit | Source and run |
|---|---|---|---|---|
| Tuning range | 2.747 to 3.561 GHz over the corners | | covers 3.13 to 3.27 GHz | extracted, blocks (VCO part) |
| Band overlap | 28.9 MHz | ss_hot | at least 10 MHz | extracted, blocks (VCO part) |
| KVCO spread over all bands and corners | 1.302 | | at most 1.35 | extracted, blocks (VCO part) |
| Loop bandwidth | 1.68 to 2.49 MHz over the lock window | ss_hot, ff_cold | 1.5 to 3 MHz | model on the extracted core, blocks |
| Phase margin | 59.9 deg over the lock window | ss_hot | at least 55 deg | model on the extracted core, blocks |
| Reference spur | -79.7 dBc at the lock point's KVCO, -65.3 dBc at 140 MHz/V with mismatch | tt, ss_hot | at most -45 dBc | model on the extracted core, blocks; schematic pump, pfd_cp |
| Static phase error, 8 mismatch samples | 36.7 ps | ss_hot | at most 40 ps | schematic, pfd_cp |
| Random jitter, 10 kHz to 50 MHz | 0.82 ps | tt | at most 1.5 ps | model estimate on the extracted core, blocks |
| Power of the analog blocks | 20.1 mW | tt | at most 36 mW | extracted core among schematic blocks, loop (transistor run) |
| Power of the controller while locked | 0.977 mW | tt | at most 1 mW | routed layout, logic_flow |
| Lock time | 35.1 us | every corner | at most 50 us | model with the RTL, blocks |
| clk1g6 duty cycle (stretch) | 50.1 to 50.2 % | | 48 to 52 % | extracted core among schematic blocks, loop (transistor run) |
| Pump current match over the window (own row) | 0.17 % | ss_hot | at most 5 % | schematic, filter |
| VCO supply pushing at the lock point (own row) | -4.40 MHz/V | ss_hot | at most 10 MHz/V either way | extracted, blocks (pushing part) |

The sign-off corners hold every built row. Two crossings of section 2.8 were run on this release
and three before amp_reg's wider reference mirror, and the drift of section 2.9 was run before the
quiet reference and the amplitude loop and has not been run again.

### 2.2 VCO

The tuning curves of all 16 bands over the control window, after the gain trim, are summarised
below (extracted core among schematic blocks, `signoff sim signoff/snib.toml blocks --corner CORNER`
on this release's tree). KVCO is the local slope over each 0.125 V step of V_mid plus or minus
0.25 V, which is what the loop sees. The secant from V_lo to V_hi, which the trim equalises, is given
beside it. Each level holds the amplitude loop's integrator at its balance for the band, and the
pushing part moves the supply with every block, reference and the ladder on it, vctrl held at the
lock point. Every level starts from its own operating point, which is found from the band's
operating point at V_mid and the nominal code, set on every node as a nodeset, so it takes a few
Newton steps instead of a gmin-stepping homotopy. The bench stops if that operating point puts any
node outside -0.1 V to VDD + 0.1 V. A VCO deck whose operating point fails, or leaves a level that
does not oscillate, runs again with source stepping alone, and the bench stops if that run fails too.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency (band 15 at V_lo) | 2.876 GHz | 2.747 GHz | 2.980 GHz | at most 3.13 GHz |
| Highest frequency (band 0 at V_hi) | 3.487 GHz | 3.403 GHz | 3.561 GHz | at least 3.27 GHz |
| Smallest overlap of adjacent bands | 31.1 MHz | 28.9 MHz | 31.4 MHz | at least 10 MHz |
| Local KVCO, smallest to largest | 104.0 to 113.5 MHz/V | 102.5 to 119.2 MHz/V | 95.4 to 124.2 MHz/V | 70 to 140 MHz/V |
| Local KVCO spread | 1.092 | 1.163 | 1.302 | at most 1.35 |
| Local KVCO over the band's trimmed secant | 0.985 to 1.068 | 0.985 to 1.113 | 0.898 to 1.170 | |
| Secant KVCO, smallest to largest | 103.0 to 107.3 MHz/V | 103.8 to 107.6 MHz/V | 103.0 to 107.5 MHz/V | |
| Trim codes chosen | 7 to 9 | 8 to 12 | 7 to 8 | 0 to 15 |
| Tank swing, single-ended peak, every band and level | 379 to 425 mV | 409 to 442 mV | 361 to 422 mV | 350 to 450 mV |
| Highest tank node | 1.452 V | 1.452 V | 1.456 V | at most 1.6 V |
| Varactor oxide, gate to well | 1.463 V | 1.469 V | 1.453 V | at most 1.6 V |
| Centre-tap voltage | 1.062 V | 1.055 V | 1.059 V | 1.0 to 1.1 V |
| Tail drain voltage | 0.407 V | 0.337 V | 0.463 V | at least 0.25 V |
| Supply pushing at the lock point, 1.71 to 1.89 V | -0.61 MHz/V | -4.40 MHz/V | -2.48 MHz/V | at most 10 MHz/V either way |
| Band and trim of the pushing run | 6 and 8 | 4 and 8 | 9 and 7 | |

Over the three corners the largest local KVCO over the smallest is 124.2 / 95.4 = 1.302 against
1.35. The swing stays inside 350 to 450 mV because the amplitude loop holds it, while the coil's
series resistance runs from 1.221 Ohm a half at ff_cold to 3.135 Ohm at ss_hot. The vctrl load of
vco_core is 651 to 1099 fF over the bands and corners.

The step from band to band at V_mid grows from 25 to 29 MHz at band 15 to 38 to 46 MHz at band 0,
because a fixed step of capacitance moves the frequency in proportion to its cube. From band 7 to
band 8, where bit 3 takes over from bits 0 to 2, it is 51.1 to 53.2 MHz. Every band spans 78 to
81 MHz after the trim, so where a step passes half a span 3.2 GHz can lie less than a quarter of
the span inside both bands, and the calibration then keeps the deeper one (section 4.4).

The pfet mirror that sets the amplitude reference (xpr and xps in amp_reg) is w=32 l=4, so xps
stays saturated with 0.25 V across it at 1.71 V and 125 C, and r2 is trimmed to 35.0 um to centre
the swing rows over the corners. With the w=4 l=2 mirror of the release before, xps left saturation
at ss and 125 C, the swing at the lock band rose by about 110 mV per volt of VDD there and the
pushing at ss_hot was -14.95 MHz/V. The wider mirror was held back then because the VCO decks of
bands 1 and 3 found no sound operating point at tt, which they now find from the band's own
operating point (Snib design failures, section 9).

The quiet reference's own figures come from the reference part of the same runs (schematic).

| Figure (schematic) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| vq | 1.601 V | 1.597 V | 1.595 V | |
| Lowest VDD that holds vq (dropout) | 1.600 V | 1.594 V | 1.597 V | at most 1.71 V |
| vq settled after en | 0.958 us | 1.060 us | 0.967 us | at most 2.0 us |
| vq against VDD | 2.4 mV/V | 4.8 mV/V | 0.6 mV/V | |
| vq dip at a bit step, and its recovery | 13.2 mV, 71 ns | 11.7 mV, 95 ns | 14.9 mV, 53 ns | |
| Filter bypass (one-shot) | 1.00 us | 1.44 us | 0.70 us | |
| ibase | 39.8 uA | 32.9 uA | 47.7 uA | |
| V_lo, V_mid, V_hi | 0.4270, 0.8082, 1.1895 V | 0.4260, 0.8063, 1.1866 V | 0.4254, 0.8053, 1.1852 V | |
| V_icp | 0.1982 V | 0.1978 V | 0.1975 V | |

The amplitude part of the same runs checks the loop on its own: the detector against a driven sine,
the integrator's position at the balance on bands 0, 5, 10 and 15, and a 2 % step of the detector's
input with the loop closed around the preset's own fit of swing against tail current (extracted core
for the tank, schematic loop). The loop starts at the model's own balance, which a secant search
over short runs with vint held finds first, and bias and qref are replaced by sources at their
operating point under the loop. The step comes 0.1 us after the start and is read for 2.0 us, at a
10 ps time step, 31 points a cycle of the detector's drive: against 5 ps, the overshoot moved by
less than 0.0001 % and the rise by less than 0.06 ns at the three corners (scratch runs of the
bench's own step deck), for half the CPU time.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Detector's reading below the true peak | 24.1 mV | 11.6 mV | 31.8 mV | |
| Integrator position at the balance, bands 0 to 15 | 0.28 to 0.38 | 0.50 to 0.86 | 0.16 to 0.19 | 0.1 to 0.9 |
| Swing at the balance, bands 0 and 15 | 391 and 391 mV | 418 and 423 mV | 373 and 371 mV | |
| Overshoot after a step of the reference | 0.040 % | 0.28 % | 7.6 % | at most 10 % |
| Unity-gain frequency of the loop | 1.10 MHz | 0.33 MHz | 1.79 MHz | |

The mismatch bench samples bias, qref, tap_reg, amp_reg and the tail 8 times a corner with fixed
seeds, with the amplitude loop's integrator held at each end of its range (schematic, `signoff run`
of this release). The tail's ceiling over its floor must span the 3.6 to 1 that the bands and the
coil's loss need.

| Figure, 8 samples (schematic) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Tap, integrator at its floor | 1.048 to 1.071 V | 1.046 to 1.068 V | 1.044 to 1.068 V | 1.0 to 1.1 V |
| Tap, integrator at its ceiling | 1.047 to 1.070 V | 1.044 to 1.066 V | 1.043 to 1.067 V | 1.0 to 1.1 V |
| Tail at the ceiling over the tail at the floor | 5.98 to 7.00 | 5.05 to 5.76 | 6.66 to 7.92 | at least 3.6 |

### 2.3 Loop

The loop figures come from the model: the loop equations on parameters that the blocks bench measures
at each corner with the extracted core. The lock band and code are those that the trim rule picks
from the measured curves, KVCO is the local slope where that band's curve crosses 3.2 GHz, Icp is the
mean of the up and down currents, and the filter is fitted from 10 kHz to 30 MHz to an AC run of lf
loaded by the pump and by vco_core. The loop delay is half the reference period plus the divider's
delay. The window figures hold over every vctrl at which calibration can leave the loop, from 3.2 GHz
a sixteenth of the lock band's span inside V_lo to a sixteenth inside V_hi (section 4.4), widened 5 %
each way and with Icp moved 5 % by the supply. The spur uses the pump's steady current and the
measured transimpedance at 100 MHz, and the lock time is the model's cold start with the controller's
RTL. The table gives the runs `signoff sim signoff/snib.toml blocks --corner CORNER` on this
release's tree.

| Figure (model, extracted core) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Loop bandwidth at the lock point | 2.26 MHz | 2.07 MHz | 2.28 MHz | 1.5 to 3 MHz |
| Phase margin at the lock point | 63.0 deg | 63.3 deg | 63.8 deg | at least 55 deg |
| Loop bandwidth over the lock window | 1.84 to 2.37 MHz | 1.68 to 2.39 MHz | 1.73 to 2.49 MHz | 1.5 to 3 MHz |
| Smallest phase margin over the lock window | 62.2 deg | 59.9 deg | 62.1 deg | at least 55 deg |
| Reference spur at the lock point | -79.7 dBc | -86.1 dBc | -80.8 dBc | at most -45 dBc |
| Lock time from reset release | 35.1 us | 35.1 us | 35.1 us | at most 50 us |
| Lock band and trim code | 6 and 8 | 4 and 8 | 9 and 7 | |
| Pump current, up and down | 395 and 395 uA | 328 and 328 uA | 474 and 474 uA | |
| Filter fit R1, C1, C2, R3, C3 with the vctrl load | 11.0 kOhm, 60.1 pF, 0.64 pF, 1.99 kOhm, 1.07 pF | 13.2 kOhm, 67.4 pF, 0.70 pF, 2.31 kOhm, 0.99 pF | 9.14 kOhm, 53.2 pF, 0.56 pF, 1.63 kOhm, 1.11 pF | |
| Divider delay, VCO edge to fb | 863 ps | 830 ps | 667 ps | |

The logic bench's corner parameter sets in tests/cases were written from these blocks runs by
model/case_params.py, as `make model-cases` does.

The filter bench checks lf and cp alone at each corner, with the pump current and the filter's
elements measured there, the design's KVCO of 100 MHz/V, a 0.60 pF MIM for the varactors and half a
reference period of delay (model on schematic values, `signoff run` of this release). It also reads
the pump's current match: the largest difference of up and down over their mean at the window's
three levels, without mismatch, held to 5 % (own row pump_current_match; 5 % of a 150 ps reset pulse
is 7.5 ps of static phase error, a fifth of its limit). A pump that does not both source and sink
leaves the filter figures unprinted, so their rows fail, while the match row reads its figure. The
bench takes a few seconds a corner, so the planted faults fault_c2_value and replica_swap are
aimed at it; replica_swap, the replica amplifier's inputs swapped, gave a match of 202.9, 203.6
and 76.7 % at tt, ss_hot and ff_cold against 5 % (the planted-fault runs of the two-core CI run in
section 6.2).

| Figure (model on schematic values) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Unity-gain frequency | 2.10 MHz | 2.07 MHz | 2.11 MHz | 1.5 to 3 MHz |
| Phase margin | 67.2 deg | 65.6 deg | 67.6 deg | at least 55 deg |
| Pump current match, up against down over the window (schematic) | 0.15 % | 0.17 % | 0.17 % | at most 5 % |

### 2.4 Phase detector and pump

The pump keeps its sources, reference loop and replica loop biased while disabled and steers every
pulse into its replica node, which the replica amplifier holds at the clamped output, so enabling it
moves vctrl by less than 0.4 mV. The pfd_cp bench measures whole periods in periodic steady state over
the control window, with 8 fixed-seed mismatch samples a corner (schematic). The spur there uses the
largest KVCO that the specification allows, 140 MHz/V.

| Figure (schematic) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Static phase error, 8 mismatch samples | 2.3 to 23.9 ps | 3.1 to 36.7 ps | 5.3 to 19.7 ps | at most 40 ps |
| Reference spur at 140 MHz/V, 8 samples, worst | -68.3 dBc | -65.3 dBc | -70.6 dBc | at most -45 dBc |
| pfd reset pulse (blocks) | 232 ps | 312 ps | 168 ps | at least 150 ps |
| vctrl step at pump enable (blocks) | 0.29 mV | 0.32 mV | 0.19 mV | at most 5 mV |
| vctrl step at clamp release (blocks) | 4.8 mV | 2.4 mV | 6.8 mV | |
| Clamp buffer output resistance (blocks) | 359 Ohm | 373 Ohm | 352 Ohm | at most 500 Ohm |

### 2.5 Closed loop on transistors

The closed loop is judged in the specification's two-run form, because 2.2 us of the whole transistor
deck takes about 64 CPU minutes a corner. The settling run keeps refbuf, pfd, cp, lf and bias as
transistors and replaces the oscillator and dividers by behavioural models fitted at the corner. The
oscillator follows the lock band's tuning curve from the VCO bench, moved to the whole deck's own
frequency in a 40 ns open-loop run, and loads vctrl with vco_core's measured load. fb follows its phase
over 32 with the divider chain's measured delay. The run starts from the preset codes and vctrl with a
0.5 ns phase error. The transistor run then starts the whole deck from the settling run's end state
and runs ten reference cycles after the oscillator has reached its amplitude, then moves one reference
edge 40 ps early and one 40 ps late to check the sign of the pump's correction. The table gives
the loop bench of this release's CI run (`signoff run signoff/snib.toml` on a clean clone).

| Figure (extracted core among schematic blocks) | Run | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Largest phase error, last 30 cycles | settling | 3.0 ps | 5.7 ps | 6.5 ps | at most 40 ps |
| Drift of the mean over 0.3 us | settling | 0.03 ps | 0.31 ps | 0.02 ps | at most 1 ps |
| Model against the settling run, share of the step | model and settling | 5.6 % | 15.7 % | 11.4 % | at most 20 % |
| VCO cycles per fb cycle, 12 cycles | transistor | 32 | 32 | 32 | 32 |
| Pump charge of the wrong sign, 40 ps early and late | transistor | 0 of 2 | 0 of 2 | 0 of 2 | none |
| Output frequency error, last locked cycles | transistor | 97 ppm | 15 ppm | 87 ppm | at most 100 ppm |
| clk3g2 swing into 100 fF a side | transistor | 622 mVppd | 611 mVppd | 631 mVppd | at least 400 mV |
| clk1g6 swing, share of VDD | transistor | 102 % | 99 % | 103 % | at least 90 % |
| clk1g6 duty cycle | transistor | 50.2 % | 50.1 % | 50.1 % | 48 to 52 % (stretch) |
| Power of the analog blocks | transistor | 20.1 mW | 20.4 mW | 21.2 mW | at most 36 mW at tt |

The settling run lasts 3.5 us. The transistor run starts from the voltage of every node of cp, lf and
bias at the settling run's last point.

The output frequency error at tt, 97 ppm against 100, is the smallest margin of the loop bench. It is
the mean frequency over the last locked cycles, so it reads the loop still pulling in the transistor
run's start error, -12.6 ps at tt and -15.2 ps at ff_cold with the wider reference mirror against
-9.4 and -12.7 ps with the mirror of the release before (64 and 41 ppm then).

`make loop-whole` runs the whole transistor deck for 2.2 us at each corner outside CI.

### 2.6 Random jitter

Random jitter is estimated, not measured. The VCO's impulse sensitivity comes from 36 small charge
kicks in one noiseless transient of the VCO with its real loads at the lock point, and the noise of
every source comes from .noise at the loop's bias points. Each source is shaped by the loop's transfer
functions and integrated from 10 kHz to 50 MHz. The table gives the estimate at tt by source against
the architecture's budget (model estimate on the extracted core,
`signoff sim signoff/snib.toml blocks --corner tt` on this release's tree).

| Source | Budget | Estimate at tt |
|---|---|---|
| VCO | 0.45 ps | 0.11 ps |
| pump and PFD | 0.6 ps | 0.23 ps |
| reference buffer and dividers | 0.3 ps | 0.02 ps |
| bias, ladder, tap, quiet rail and amplitude loop | 0.3 ps | 0.78 ps (amplitude loop 0.58, quiet rail 0.45, pump line 0.23, tap 0.10, tail line 0.09, vpark 0.03) |
| filter resistors | 0.1 ps | 0.07 ps |
| total | 0.9 ps | 0.82 ps, limit 1.5 ps |

The amplitude loop's line is closed in the estimate. Its tail deck drives the detector from the tail
current through the preset's own fit of swing against tail current at the lock point, so the
operating point finds the loop's balance and .noise sees the loop's correction of every source
inside it. That deck's loop crosses unity at 1.20 MHz with 72 deg of margin at the lock band. The
tail line is quiet because its sinks take a gate filtered at 0.13 MHz from ibase and run at four
times the current into four diode units, and qref filters its own mirror gate onto ibase at 80 kHz.
The bias lines still take more than their budget, most of it the amplitude loop's reference and
detector and the quiet rail through the varactor string (-173 MHz/V on vq). The wider reference
mirror in amp_reg raised both, from 0.42 and 0.31 ps with the mirror of the release before. The estimate leaves out
supply noise and the inner stages of the dividers (signoff/pending).

The phase noise of each source is plotted in doc/phase_noise.png. It, the tuning curves in
doc/vco_curves.png and the lock transient in doc/lock_transient.png were drawn by doc/plots.py
from the outputs of the CI run of section 6.2, as `make plots` draws them.

### 2.7 Controller

`make flow` takes snib_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd) into build/flow. Synthesis reads the SystemVerilog with slang, and the clock gates stay the
library's dlclkp_1 cells. Timing is repaired after the clock tree at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate, early and late. Both corners lie outside the 1.71
to 1.89 V supply range, so their slack is pessimistic. The clock tree is built from clkbuf_2 and
clkbuf_4 cells without delay buffers, because the tree is a large share of the power. Global
routing holds back 0.8 of met1 for pin access. The detailed router reuses the access points that
global routing found, so the antenna repair after routing, which would add cells without them, is
left out (Snib design failures, section 11). Global routing's own repair keeps a margin of 30 % on
every antenna ratio instead, so that the detailed router's moves stay inside the rule.

The logic_flow bench times the routed layout with the flow's extracted parasitics, one OpenROAD
session for each corner, and counts the router's DRC and check_antennas. Power is taken at typical
(tt_025C_1v80) with switching activities from a VCD of the routed netlist, which runs in Icarus with
the kit's cell models inside the model bench. The VCD covers 10 us held in lock after the cold
start, with clk_ref at 100 MHz and the serial port idle, as the analog power row is taken while
locked. Averaged over the cold start with its calibration as well, an earlier layout drew 1.19 mW
(Snib design failures, section 5). The table gives the run
`signoff sim signoff/snib.toml logic_flow --corner tt` on the routed layout of this release.

| Figure (routed layout) | Slow corner | Fast corner | Typical | Limit |
|---|---|---|---|---|
| Cells, without fill, taps and diodes | | | 3317 | |
| Cell area and utilisation | | | 32,922 um2, 66 % | |
| Routing DRC and antenna violations | | | 0 | at most 0 |
| Worst setup slack | 0.480 ns | 5.787 ns | | at least 0 |
| Worst hold slack | 0.409 ns | 0.118 ns | | at least 0 |
| Power while locked, clk_ref at 100 MHz | | | 0.977 mW | at most 1 mW |
| Lock time of the routed netlist in the model | | | 35.071 us | as the RTL |

The analog blocks draw 20.1 mW at tt (section 2.5), so the IP draws 21.1 mW in all against 36 mW.
In the two-core CI run of section 6.2, where the flow routes on one core (FLOW_CORES=1), the flow
took 505 s and the whole bench 8.6 minutes of wall time and 517 s of CPU time. In two scratch runs
on one core beside other work, global routing took 106 s of the flow and detailed routing 214 to
220 s.

The logic bench closes the controller's loops around the real-number model in 23 cases, using each
corner's parameter set and that of the crossing at ff, 1.89 V, 90 C with high passives
(ff_warm_rc_high, section 2.8), and `logic_reset` checks that no output is unknown after reset in
Icarus. Two cases put 3.2 GHz where neither band holds the quarter: at the crossing, where the
controller goes back to the band it searched, and between bands 7 and 8 of the typical set, where it
keeps the band it moved to.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Logic bench failures | 0 of 23 cases | at most 0 | logic (RTL and model, three corners' and one crossing's parameter sets) |
| Outputs unknown after reset | 0 | at most 0 | logic_reset (Icarus) |
| Cold-start band and trim, tt, ss_hot, ff_cold | 6 and 8, 4 and 8, 9 and 8 | as the VCO bench on the extracted core | logic |
| Lock time with a second trim | 47.3 us | at most 50 us | logic, case second_trim |
| Lock time where neither band holds the quarter | 47.3 us | at most 50 us | logic, cases middle_gap_moved and cold_start_ff_warm_rc_high |

### 2.8 Corner crossings

The blocks bench runs outside CI at the crossings of process, temperature, supply and passives that
the specification's ranges allow, by `make crossings` (extracted core among schematic blocks, loop
rows from the model). The table below gives the rows that missed at each crossing with a result,
and the run that gave it (Snib corner crossings).

| Corner | Process, temperature, supply, passives | Misses | Run |
|---|---|---|---|
| ss_cold | ss, -40 C, 1.71 V, high | clamp 892 Ohm | this release |
| ff_warm_rc_high | ff, 90 C, 1.89 V, high | none | this release |
| ss_hot_rc_low | ss, 125 C, 1.71 V, low | pushing not measured (a preset of the pushing part failed) | before amp_reg's wider reference mirror |
| ff_cold_rc_high | ff, -40 C, 1.89 V, high | none | before amp_reg's wider reference mirror |
| ff_hot_drift | ff, 125 C, 1.89 V, low | largest swing 460.5 mV, pushing -24.61 MHz/V | before amp_reg's wider reference mirror |

ff_warm_rc_high lies in the window of temperature, about 75 to 105 C at that supply and those
passives, where 3.2 GHz falls between the middle halves of bands 3 and 4. There it lies 0.20 of a
span inside band 3 and 0.19 inside band 4, and the calibration keeps band 3 (section 4.4). Both
crossings of this release calibrate, and their loop rows hold over the lock window, at least
1.62 MHz and 59.7 deg. The tap, the tail's drain, the swing, the peak and oxide, the KVCO spread (at
most 1.275) and every divider and pump row hold at all five. ff_hot, tt_rc_high, tt_rc_low and tt
at 1.71 and 1.89 V have no result since the release before the quiet reference, because a run of
all nine crossings at once reached the bench's 60-minute time-out. The misses and the crossings not
run stand in signoff/pending.

### 2.9 Temperature drift after calibration

The controller calibrates once and then holds band and trim while the die may move over the whole
-40 to 125 C range. `make drift` checks this in the model with model/drift.py: it calibrates on the
parameter set of one temperature with the project's rule, holds the codes at the other temperature of
the same process, supply and passives, and reads the lock point, the bandwidth and the phase margin
there. The lock window that it carries from the calibration corner starts a sixteenth of the span
inside each end of the band, as the model's does (section 2.3). It has not produced a result yet.
The estimate below comes from a scratch run of the same functions, with the quarter window of the
rule of that time, on the VCO curves of the blocks runs at ss_cold and ff_hot_drift of the release
before the quiet reference (extracted core) with the earlier ss_hot and ff_cold sets of the
schematic VCO, as given in Snib temperature drift.

| Case | Band and trim | vctrl before and after | Bandwidth and phase margin at lock | Lock |
|---|---|---|---|---|
| ss, -40 to 125 C | 3 and 9 | 0.739 and 0.536 V | 2.06 MHz, 65.4 deg | holds, 109 mV from V_lo |
| ss, 125 to -40 C | 4 and 9 | 0.928 and 1.166 V | 2.08 MHz, 65.3 deg | holds, 21 mV from V_hi |
| ff, -40 to 125 C | 10 and 4 | 0.955 V, then none | | lost, the band's top 42.6 MHz under 3.2 GHz |
| ff, 125 to -40 C | | | | calibration fails at 125 C |

At ss the held band moves by 20 to 23 MHz, the whole reserve that calibration keeps at either end of
a band that holds the quarter, and more than the 5 MHz it keeps where it takes the deeper of two
bands. At ff it falls by 30 to 60 MHz between extracted runs, more than half a band's span, so no
choice of band at calibration holds it, and the extracted core's lock codes at ff_cold reach only
3.186 GHz at 125 C. The cause is the varactor string and the tail, which hang on the beta multiplier's
current. A V/R line of its own for the varactor string is the next step, and the cases stand in
signoff/pending.

### 2.10 Open items

Rows that are not met or not built yet are listed, each with its reason, in signoff/pending, which CI
prints. They are the crossings and the drift above, most of which have not been run on this
release's amp_reg and references, the clamp's release step, which no row holds yet, the jitter
estimate's missing divider stages and supply noise, a settled state for each VCO level, which three
attempts show out of reach inside CI's budget with the present tail and varactor bias (Snib design
failures, section 11), the start-up at ss_hot and at ss, -40 C, 1.71 V, recorded before the wider
reference mirror, and CI's CPU time and the blocks bench's wall time on the host of this release's
run (section 6.2).

The VCO starts from rest with the quiet reference and the amplitude loop and settles 1.80 us after
en on band 15 and 1.66 us on band 0 at tt, and 1.50 and 1.48 us at ff_cold, inside the 2.0 us start
step, with the tank's highest node at 1.449 V or less (`make startup` before amp_reg's wider
reference mirror, extracted core among schematic blocks, Snib VCO start-up, section 4). At ss_hot band 15's swing is still growing at
2.0 us, and at ss, -40 C, 1.71 V with high passives the loop settles at its floor with a fifth to a
third of the swing. Both stand in signoff/pending.

## 3 Changes from the published design

Snib's band switching comes from a published 130 nm wideband LC-VCO, described in the dissertation
Analysis and Design of a Voltage-Controlled Oscillator for Multiple Frequency Bands Applications
(in Portuguese). In that design each step of the MIM bank also switches varactors, so that KVCO stays
near 100 MHz/V in every band (section 3.2.3). Snib keeps the technique and the per-band sizing
routine, ported to Python (model/sizing.py), and changes the rest for a fixed clock on SKY130, as the
table below gives.

| Item | Published design | Snib | Reason |
|---|---|---|---|
| Tuning range and bands | 4 to 8 GHz in 256 sub-bands, 8 bank bits (sections 1.2 and 3.2.3) | 2.95 to 3.45 GHz by design, 5 % either side of 3.2 GHz plus the corners, in 16 bands | A fixed 3.2 GHz clock needs a narrow range, and process, temperature and supply take most of the bank's reach, so 4 bits with overlap cover the corners |
| Synthesizer | fractional-N, 20 MHz reference, division 200 to 400 (section 1.2 and appendix B, section B.1) | integer-N, 100 MHz reference, N of 32 | A clock generator for a system on chip needs one frequency, and a high reference keeps N and the in-band noise low. A fractional mode is later work |
| Tank supply | centre tap at 0.6 V, half the 1.2 V of the thin-oxide devices (section 3.2.1) | centre tap at 1.0 to 1.1 V from tap_reg on 1.8 V devices | The tap was re-derived so that the pair's tail keeps 0.25 V and the tank's peak stays under 1.6 V at every corner, with a swing of at least 0.3 V for div2_cml |
| Varactor | accumulation-mode NMOS (A-MOS) of the 130 nm process (section 3.2.3) | pfet_01v8 gate halves, MIM-coupled to the tank and biased 0.65 V apart around a tracking replica | The A-MOS device of the published process is not in the kit. A MIM-coupled gate lets the bias follow the unit's C-V edge over temperature and process, and the offset halves straighten the curve |
| KVCO control | fixed by the sizing routine in each sub-band | sizing routine plus a 4-bit gain trim that the controller calibrates | The corners move KVCO by more than the 1.35 spread allows, so it is trimmed on chip |
| Surroundings | VCO with buffers and dividers on a prototype chip (chapter 4) | the whole PLL with pump, filter, dividers, bias and a calibrating controller | Snib is delivered as a complete IP |

## 4 Controller

### 4.1 Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V plus or minus 5 % |
| ref_in | in | 100 MHz reference |
| rst_n | in | asynchronous reset, released on the reference |
| clk3g2_p, clk3g2_n | out | 3.2 GHz CML clock, 100 fF a side |
| clk1g6 | out | 1.6 GHz CMOS clock, 150 fF |
| lock | out | lock flag |
| reg_sclk, reg_csn, reg_mosi | in | serial port, at most 10 MHz |
| reg_miso | out | serial read data |

### 4.2 Serial frame

A frame is 16 bits, MSB first, with reg_csn low throughout. reg_sclk idles low, and the controller
samples reg_mosi on the rising edge and changes reg_miso after the falling edge (SPI mode 0). The
reference oversamples all three inputs through two-flop synchronisers, so each sclk phase must last at
least 50 ns. A frame acts only when reg_csn rises after exactly 16 rising edges. A shorter or longer
frame, or a write to a read-only register, changes nothing.

| Bits | Field |
|---|---|
| 15 | 1 write, 0 read |
| 14:12 | register address |
| 11:8 | reserved, ignored |
| 7:0 | write data, or read data on reg_miso from the falling edge after bit 8 |

### 4.3 Registers

The registers are 8 bits wide, and unused bits read 0.

| Address | Name | Access | Content | Reset |
|---|---|---|---|---|
| 0 | CTRL | read/write | bit 0 start (writing 1 restarts calibration, reads 0), bit 1 auto_recal, bit 2 manual | 0x00 |
| 1 | STATUS | read only | bit 0 lock, bit 1 cal_done, bit 2 cal_fail, bit 3 loss of lock after a bad lock window (sticky, cleared by a read that returned it set); a watchdog event leaves it clear | 0x00 |
| 2 | BAND | read/write | bits 3:0 band on the output; a write sets the manual band | manual band 0 |
| 3 | TRIM | read/write | bits 3:0 trim on the output; a write sets the manual trim | manual trim 8 |
| 4 | COUNT0 | read only | fine count of the last window, bits 7:0; reading it latches bits 15:8 | 0x00 |
| 5 | COUNT1 | read only | bits 15:8 latched by the last read of COUNT0 | 0x00 |
| 6 | KMEAS | read only | n_hi minus n_lo of the last trim in Johnson steps | 0x00 |
| 7 | ID | read only | 0x53 | 0x53 |

In manual mode band and trim follow registers 2 and 3 at once. Writing CTRL with manual and start set
reruns start, release, acquire and lock detect with those codes.

### 4.4 Calibration

Calibration starts at reset release, on a start write, after a watchdog event once the reference is
back, and after a lost lock when auto_recal is set. Counts are Johnson steps of div8 (one step is four
VCO cycles), so 3.2 GHz gives 2048 steps over 256 reference cycles. The steps are given below in
reference cycles of 10 ns.

| Step | Clamp | Pump | Cycles |
|---|---|---|---|
| start (en high, band 8, trim 8) | V_mid | off | 200 |
| band search, 4 steps from the MSB, bit kept when the count is at least 2048 | V_mid | off | 4 x 290 |
| nearest band: the kept band and the one above it, the one nearer 2048 kept | V_mid | off | 290 |
| gain trim at code 8, V_lo then V_hi over 512 cycles each | V_lo, V_hi | off | 2 x 552 |
| trim arithmetic | V_mid | off | about 120 |
| release | V_mid | on for the last 2 cycles | 32 |
| acquire | none | on | 300 |
| lock detect, 4 good windows of 64 cycles in a row | none | on | 4 x 75 |
| total | | | about 3510 (35.1 us), or 4730 (47.3 us) with a second trim |

The trim rule works on integer counts. With n_lo and n_hi the counts at V_lo and V_hi over 512 cycles
at code 8, D = n_hi - n_lo, and u = (54 x m^3) >> 36 one unit's share in sixteenths of a step for
m = (n_lo + n_hi) >> 1, the code is 8 + floor((2 (1638 - 16 D) + u) / (2u)).

A trimmed band is kept at once when 3.2 GHz (4096 steps) lies at least a quarter of D inside n_lo and
n_hi and its code lies in 0 to 15. Otherwise the neighbour toward 3.2 GHz is trimmed and kept on the
same terms. Where neither band holds the quarter, the one with the larger margin min(4096 - n_lo,
n_hi - 4096) is kept, provided that the margin is at least D/16 and the code lies in 0 to 15, and a
tie keeps the neighbour. The first band's code and margin are held, so going back to it takes no
further window. An end band whose move would leave the bank is judged alone in the same way. The
steps between bands reach 46 MHz near band 0 and 51 to 53 MHz at the carry from band 7 to band 8
against spans near 80 MHz (section 2.2), so 3.2 GHz can fall where neither band holds the quarter.
Two bands that overlap by D/8 and two steps of count, about 12 MHz, always leave one of them D/16
inside.

Calibration fails (cal_fail set, lock low, pump off, vctrl at V_mid, codes readable) when a window's
fine count disagrees with eight times its fb count, when the search ends on band 0 or 15 more than a
band step from 3.2 GHz, when D is not positive, or when no band trimmed is kept. A stalled VCO or a
divider that runs on its own therefore fails calibration.

After lock every window is checked. A bad one clears lock and sets loss of lock, and calibration
restarts when auto_recal is set. If the reference stops, a watchdog clocked by fb (16 fb cycles
without a reference edge) clears lock and cp_en and clamps vctrl to V_mid, and calibration reruns when
the reference returns.

## 5 VCO core layout

vco_core is drawn by layout/vco_core.py, a klayout.db script that `make layout` runs into
build/gds/vco_core.gds. The two sides are mirror images about the tank's centre line. The pair is a
common centroid of two rows of 20 two-finger units. Each bank bit's MIM plates sit over its 8-finger
switches, and each varactor group has its high and low plates in rows with the pfet halves between
them and the bias resistors under the plates. Dummy MIM columns with both plates on the tank give every
unit like neighbours. The tank nets run on met5 in the gaps between MIMs, because via4 may not sit over
a MIM's via3. The coil stays a pi model outside the cell. doc/vco_core_layout.png shows the cell.

The figures of the drawn cell below come from `signoff run signoff/vco_core.toml`, which runs the
kit's KLayout DRC deck and Magic's full rules, LVS with Magic and netgen, and extraction with Magic.

| Figure | Value |
|---|---|
| Cell size | 171.6 x 186.1 um (31,942 um2) |
| DRC errors, KLayout deck and Magic | 0 |
| LVS | 199 devices and 15 ports match |
| Extracted wiring capacitance | 3037 fF in all |
| on p and on n | 545 fF each (150 fF estimated before layout) |
| on vctrl | 167 fF (10 fF estimated) |
| on tail | 100 fF (10 fF estimated) |

Magic writes each finger as its own transistor, 930 instances in all. `make extract` runs signoff's
extraction and folds fingers that are alike in nodes and sizes into one instance with m=N, a finger
drawn source-first together with its mirror, which leaves 224 instances. The benches simulate this
netlist, which gives the same frequency to 1e-8 and takes about a third of the unfolded netlist's
time.

The extracted tank runs slower than the schematic with its estimated wire loads. The shift below was
measured by the core bench (`signoff sim signoff/vco_core.toml core`, trim code 8) with the
schematic's 21.35 um fixed MIM on both sides of the comparison.

| Corner | Band 0 at V_hi, schematic and extracted | Band 15 at V_lo, schematic and extracted |
|---|---|---|
| tt | 3484.0 and 3286.9 MHz (-5.7 %) | 2889.8 and 2754.5 MHz (-4.7 %) |
| ss_hot | 3377.8 and 3199.4 MHz (-5.3 %) | 2773.2 and 2652.1 MHz (-4.4 %) |
| ff_cold | 3604.3 and 3382.5 MHz (-6.2 %) | 3007.9 and 2860.3 MHz (-4.9 %) |

Most of the shift comes from the varactor gate plates, which carry about 2.5 fF each, and from 121 fF
of tank wiring to vss. The fixed MIM was therefore shrunk to 18 um square, which puts the bands back
where the schematic had them. The KVCO shift is given in section 2.2.

In the top, vco_core's vdd pin is tied to the quiet rail of 1.60 V, which feeds the varactor replica
and string and the bit inverters. The control window is fixed at its 1.71 V values at every supply:
V_lo 0.4275 V, V_mid and vpark 0.8075 V, V_hi 1.1875 V. The string from the rail to the replica puts
vbh and vbl 0.05 and 0.70 of the replica's Vsg below the rail, with 19.4 uA in all at tt. vbh must sit
close to the rail to meet the window, so it follows the unit's C-V edge only at about 0.06 mV/K, while
vbl follows at about 0.8 mV/K. The core bench drives the core's vdd pin and the window in this way,
with bias, qref, tap_reg, amp_reg and the tail of the schematics around it and the amplitude loop at
its balance. Its figures at the three corners are given in the table below (`signoff run
signoff/vco_core.toml` in this tree's CI run), and core_coverage is the drawn core's own row.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| vbh | 1.549 V | 1.551 V | 1.540 V | |
| vbl | 0.896 V | 0.973 V | 0.845 V | |
| Upper halves' oxide, gate to well, band 15 at V_lo | 1.451 V | 1.465 V | 1.430 V | at most 1.6 V |
| Band 0 at V_hi | 3488.5 MHz | 3403.6 MHz | 3563.8 MHz | |
| Band 15 at V_lo | 2878.5 MHz | 2750.2 MHz | 2981.6 MHz | |
| core_coverage | 218.5 MHz | 133.6 MHz | 148.5 MHz | at least 0 MHz |

## 6 Set-up and use

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python module, Magic, netgen, Python 3 with
NumPy and Matplotlib, and the SKY130 kit under `$PDK_ROOT`. Only a run of
`signoff run` on a configuration whose last line is SIGNOFF PASS is signed off, and the IP is signed
off when both signoff/snib.toml and signoff/vco_core.toml are. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

The two commands below do all the set-up and work. The first runs the main job, the closed loop at
the typical corner. The second runs the tests, then the whole sign-off.

```
make setup lock
make setup test
```

`make layout` draws vco_core and `make extract` extracts it for the benches, and every target that
simulates the VCO runs them first. `make rtl` synthesises the controller, `make logic` runs the logic
bench, `make blocks` runs the block benches at the typical corner, `make model-cases` writes the logic
bench's corner parameter sets from blocks runs, and `make plots` draws the tuning curves, the phase
noise, the lock transient and the layout into doc/. `make flow` takes the controller through the
OpenROAD flow into build/flow. Four targets run outside CI: `make crossings` runs the blocks bench
at the corner crossings (Snib corner crossings), `make drift` runs the drift check in the model
(Snib temperature drift), `make startup` starts the VCO from rest at the three corners and at ss, -40 C,
1.71 V with high passives (Snib VCO start-up), and `make loop-whole` runs the whole transistor deck.

Every bench prints a line as each of its steps starts and ends, with the time since the bench
started, for example `progress:   204.3 s  vco part started`. `make lock` and `make blocks` show
these lines as they are written (benches/follow.sh), then the figures; under `signoff run` they
stand in each run's command.log. Each bench prints its CPU time last, as bench_cpu_s, and
doc/cpu_table.py sums those of a sign-off run into the table below.

### 6.1 Cores and jobs

A bench keeps to one ngspice run at a time unless SNIB_JOBS says more (`make crossings` sets 2),
and the controller's flow routes on two cores where the machine has four or more and on one
otherwise. `make signoff` reads the cores it may use from nproc, which follows taskset, and gives
`signoff run` as many jobs as leave the flow's second core free: 7 jobs on 8 cores, 2 on 2. So the
runs at once never outnumber the cores, and a bench's wall time is its own CPU time whatever runs
beside it. The blocks bench's chains and the VCO part's bands run side by side only with SNIB_JOBS
above 1.

### 6.2 CI runs and their cost

CI runs `make setup test` through .ci/run: the unit tests, then `make layout` and `make extract`,
then the whole sign-off of both configurations at the three corners with the planted faults. The
run of this release was made on two cores, `taskset -c 0,1 bash .ci/run` on a clean clone of commit
433ed47 with an empty HOME and CI=true, a copy of the shared lock beside it and nothing else running
on the machine. It ended with exit code 0, SIGNOFF PASS for snib (spec 66 of 66, the three planted
faults caught) and SIGNOFF PASS for vco_core (fault_bank_gate_open caught), in 88.6 minutes of wall
time (5318 s) and 169.1 CPU minutes (10007 s of user and 141 s of system time). Its spec checks took
81.9 minutes, the planted faults 2.3 and the 778 unit tests 0.7. That is inside the 100 minutes
aimed at on two cores but over the 150 CPU minutes aimed at, and the blocks bench at tt took 30.2 of
its 60 minutes, just over half (signoff/pending).

The rise against the 139.7 CPU minutes of the release before comes from the host. On this host, in
runs side by side on one core each, the blocks bench at tt took 28.4 CPU minutes for the release
before and 28.0 for this release. The logic bench took 85.6 and 85.1 CPU seconds with its two new
cases, because a cold start now stops at cal_fail, and its rerun under fault_band_search_sign 106.7
and 88.4 s. The controller's flow took 494 and 504 s. Against the release before's own run on
another host, every bench took longer here, the loop bench 16.3 to 17.6 CPU minutes a corner against
11.4 to 13.0. The loop bench at ff_cold took 16.3 of its 60 minutes and logic_flow 8.6 of 20 on one
core. The figures of this run equal those of the release before's run but for the lock window's
bandwidth and margin, the routed controller's and the logic bench's (sections 2.3 and 2.7).

The tables give the CPU minutes of every bench and corner in this run, from the bench_cpu_s lines
of its command.log files (`python3 doc/cpu_table.py build/signoff/snib build/signoff/vco_core`).
The pfd_cp and mismatch rows sum their 8 mismatch samples, and the planted faults run the short
filter bench and the logic bench.

| snib | Bench | Corner | Runs | CPU minutes |
|---|---|---|---|---|
| faults/fault_band_search_sign/run | logic | tt | 1 | 1.4 |
| faults/fault_c2_value/run | filter | ff_cold | 1 | 0.4 |
| faults/fault_c2_value/run | filter | ss_hot | 1 | 0.3 |
| faults/fault_c2_value/run | filter | tt | 1 | 0.2 |
| faults/replica_swap/run | filter | ff_cold | 1 | 0.3 |
| faults/replica_swap/run | filter | ss_hot | 1 | 0.3 |
| faults/replica_swap/run | filter | tt | 1 | 0.2 |
| spec | blocks | ff_cold | 1 | 23.2 |
| spec | blocks | ss_hot | 1 | 23.9 |
| spec | blocks | tt | 1 | 30.2 |
| spec | filter | ff_cold | 1 | 0.3 |
| spec | filter | ss_hot | 1 | 0.3 |
| spec | filter | tt | 1 | 0.2 |
| spec | logic | tt | 1 | 1.8 |
| spec | logic_flow | tt | 1 | 8.6 |
| spec | logic_reset | tt | 1 | 0.0 |
| spec | loop | ff_cold | 1 | 16.3 |
| spec | loop | ss_hot | 1 | 17.6 |
| spec | loop | tt | 1 | 17.6 |
| spec | mismatch | ff_cold | 8 | 0.2 |
| spec | mismatch | ss_hot | 8 | 0.2 |
| spec | mismatch | tt | 8 | 0.2 |
| spec | pfd_cp | ff_cold | 8 | 6.4 |
| spec | pfd_cp | ss_hot | 8 | 6.3 |
| spec | pfd_cp | tt | 8 | 6.2 |
| all | | | 67 | 162.7 |

| vco_core | Bench | Corner | Runs | CPU minutes |
|---|---|---|---|---|
| spec | core | ff_cold | 1 | 1.8 |
| spec | core | ss_hot | 1 | 1.7 |
| spec | core | tt | 1 | 1.6 |
| all | | | 3 | 5.0 |

The release before cut the CPU time in these places, each checked against the figures of the run
before it (Snib design failures, section 11). The figures of the table come from its own runs on
another host.

| Change | Bench and part | CPU seconds before | After |
|---|---|---|---|
| Each window level's operating point found once and pinned on every node, the three levels in one deck | pfd_cp, a sample | 47 to 63 | 40 to 53 |
| The vq sweep against the supply at 30 mV, and at 5 mV only across the dropout edge | blocks, reference part | 33 to 54 a corner | 15 to 20 a corner |
| The amplitude presets of the VCO, pushing and noise parts from a stored operating point | blocks | | 50 to 65 a corner less, with the sweep, in paired runs |
| The lock search from one operating point under KLU, the model's reset from the steady pump run, the aligning run stopped after its last edges and the transistor run from its solution | loop | 914 to 972 a corner | 684 to 782 a corner |

In this run the rest of the CPU time goes to the VCO part's 16 bands of 7 levels (about 15 minutes a
corner), the noise part's kick run at tt (about 7 minutes), the loop bench's settling and
transistor runs (about 5 and 7 minutes at tt) and the pfd_cp bench's 24 mismatch samples
(19 minutes in all).

## 7 Layout of the repository

The folders are listed below.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a block, and the analog top snib.spice |
| rtl/ | the controller snib_ctrl, one module a file, and its Yosys script |
| flow/ | the controller's OpenROAD flow settings, constraints and post-clock-tree repair |
| model/ | the real-number SystemVerilog model, its runner, the loop equations and the trim rule |
| layout/ | the klayout.db script of vco_core and the folding of its extracted netlist |
| benches/ | the block benches (blocks), the closed loop (loop), the PFD and pump bench (pfd_cp), the drawn core's bench (core), the logic benches, the routed controller's bench (logic_flow), and the configuration of the corner crossings |
| behavioural/ | the behavioural loop deck used to close the loop before the transistors |
| signoff/ | the sign-off configurations of the IP (snib.toml) and of the drawn core (vco_core.toml), the locked limits and the pending list |
| tests/ | unit tests of every measurement, the trim rule and the controller; planted faults |
| doc/ | design review, design failures, corner crossings, temperature drift, plots, and the table of a sign-off run's CPU minutes (cpu_table.py) |
