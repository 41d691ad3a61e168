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
                   |    ^                             ||   tail <- vco_tail
                   |    |                             ||==> outbuf ====> clk3g2_p/n
                   |    |                             ||==> div2_cml ==> cml2cmos --+--> clk1g6
                   |    +-- fb <-- div8 <-- div2_tspc <-----------------------------+
                   |                |  ph[3:0]
                   +--> clk_ref  snib_ctrl <-- rst_n, reg_sclk reg_csn reg_mosi --> reg_miso, lock
                                    +--> band[3:0] trim[3:0] cal_lo cal_mid cal_hi cp_en en
bias --> reference currents to every block;  lf ladder and clamp buffer --> V_lo V_mid V_hi V_icp
```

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
the tables below means the extracted core among schematic blocks. The runs are
`signoff sim signoff/snib.toml BENCH --corner CORNER` on the tree of this release, one run a bench
and corner, after `make extract`.

### 2.1 Summary

The table gives every row of the specification at its worst sign-off corner (tt, ss_hot or
ff_cold). The figures with the extracted core come from the runs named in sections 2.2 to 2.7.

| Row | Worst figure | Corner | Limit | Source and run |
|---|---|---|---|---|
| Tuning range | 2.773 to 3.565 GHz over the corners | | covers 3.13 to 3.27 GHz | extracted, blocks (VCO part) |
| Band overlap | 23.5 MHz | ff_cold | at least 10 MHz | extracted, blocks (VCO part) |
| KVCO spread over all bands and corners | 1.303 | | at most 1.35 | extracted, blocks (VCO part) |
| Loop bandwidth | 1.92 to 2.41 MHz over the lock window | ss_hot | 1.5 to 3 MHz | model on the extracted core, blocks |
| Phase margin | 59.1 deg over the lock window | ss_hot | at least 55 deg | model on the extracted core, blocks |
| Reference spur | -75.1 dBc at the lock point's KVCO, -65.0 dBc at 140 MHz/V with mismatch | ff_cold, ss_hot | at most -45 dBc | model on the extracted core, blocks; schematic pump, pfd_cp |
| Static phase error, 8 mismatch samples | 23.5 ps | ss_hot | at most 40 ps | schematic, pfd_cp |
| Random jitter, 10 kHz to 50 MHz | 0.93 ps | tt | at most 1.5 ps | model estimate on the extracted core, blocks |
| Power of the analog blocks | 19.5 mW | tt | at most 36 mW | extracted core among schematic blocks, loop (transistor run) |
| Power of the controller while locked | 0.973 mW | tt | at most 1 mW | routed layout, logic_flow |
| Lock time | 35.1 us | every corner | at most 50 us | model with the RTL, blocks |
| clk1g6 duty cycle (stretch) | 50.1 to 50.2 % | | 48 to 52 % | extracted core among schematic blocks, loop (transistor run) |

The sign-off corners hold every built row. The crossings of section 2.8 do not: there the VCO's
swing, peak, tap and KVCO rows miss, and calibration fails at ff, 125 C and 1.89 V. Codes
calibrated at ff and -40 C lose lock at 125 C in the model (section 2.9).

### 2.2 VCO

The tuning curves of all 16 bands over the control window, after the gain trim, are summarised
below (extracted core, the blocks bench's VCO part at each corner on this release's tree, run in a
configuration that holds that part alone). KVCO is the local slope over each 0.125 V step of V_mid
plus or minus 0.25 V, which is what the loop sees. The secant from V_lo to V_hi, which the trim
equalises, is given beside it. The schematic's figures before layout follow each row in
parentheses.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency (band 15 at V_lo) | 2.878 GHz (2.893) | 2.773 GHz (2.772) | 2.983 GHz (3.013) | at most 3.13 GHz |
| Highest frequency (band 0 at V_hi) | 3.479 GHz (3.482) | 3.401 GHz (3.380) | 3.565 GHz (3.599) | at least 3.27 GHz |
| Smallest overlap of adjacent bands | 27.7 MHz (27.3) | 29.3 MHz (30.0) | 23.5 MHz (20.7) | at least 10 MHz |
| Local KVCO, smallest to largest | 97.7 to 113.1 MHz/V (98.1 to 112.9) | 99.4 to 122.0 MHz/V (95.3 to 124.8) | 93.6 to 109.6 MHz/V (92.8 to 105.5) | 70 to 140 MHz/V |
| Local KVCO spread | 1.158 (1.151) | 1.227 (1.310) | 1.170 (1.137) | at most 1.35 |
| Local KVCO over the band's trimmed secant | 0.977 to 1.114 | 0.959 to 1.160 | 0.996 to 1.154 | |
| Secant KVCO, smallest to largest | 97.8 to 102.3 MHz/V | 103.7 to 107.1 MHz/V | 93.9 to 96.7 MHz/V | |
| Trim codes chosen | 7 to 9 (5 to 7) | 9 to 10 (9 to 10) | 6 to 7 (3 to 5) | 0 to 15 |
| Lock band and trim | 6 and 8 | 4 and 10 | 9 and 6 | |
| Tank swing, single-ended peak, smallest | 372 mV | 331 mV | 398 mV | at least 300 mV |
| Highest tank node | 1.502 V | 1.559 V | 1.457 V | at most 1.6 V |
| Varactor oxide, gate to well | 1.528 V | 1.502 V | 1.551 V | at most 1.6 V |
| Centre-tap voltage | 1.038 V | 1.083 V | 1.017 V | 1.0 to 1.1 V |
| Tail drain voltage | 0.382 V | 0.393 V | 0.400 V | at least 0.25 V |

Over the three corners the largest local KVCO over the smallest is 122.0 / 93.6 = 1.303 against 1.35.
The drawn core first gave 1.403, because its gate-plate wiring moved the varactors' accumulation edges
against the window, and the bias string's taps were moved up to mend it (Snib design failures, section 7).
The extracted core's trim uses about two more units at tt and ff_cold than the schematic did, because
the same wiring dilutes each unit's capacitance step. The vctrl load of vco_core grew from 454 to 718
fF on the schematic to 712 to 1043 fF extracted (blocks, before the taps were moved), because vctrl
itself carries 167 fF of wiring.

The tap, the tail and the swing hold at the three corners but not at every crossing of process,
temperature and passives, where the beta-multiplier tail line moves 0.68 to 1.57 times nominal
(section 2.8).

### 2.3 Loop

The loop figures come from the model: the loop equations on parameters that the blocks bench
measures at each corner with the extracted core. The lock band and code are those that the trim rule
picks from the measured curves, KVCO is the local slope where that band's curve crosses 3.2 GHz, Icp
is the mean of the up and down currents, and the filter is fitted from 10 kHz to 30 MHz to an AC run
of lf loaded by the pump and by vco_core. The loop delay is half the reference period plus the
divider's delay. The window figures hold over every vctrl at which calibration can leave the loop,
with Icp moved 5 % by the supply. The spur uses the pump's steady current and the measured
transimpedance at 100 MHz, and the lock time is the model's cold start with the controller's RTL.
The table gives the runs `signoff sim signoff/snib.toml blocks --corner CORNER` made by
`make model-cases` on this release's tree.

| Figure (model, extracted core) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Loop bandwidth at the lock point | 2.10 MHz | 2.31 MHz | 2.26 MHz | 1.5 to 3 MHz |
| Phase margin at the lock point | 63.8 deg | 60.3 deg | 64.1 deg | at least 55 deg |
| Loop bandwidth over the lock window | 2.00 to 2.29 MHz | 1.92 to 2.41 MHz | 2.00 to 2.37 MHz | 1.5 to 3 MHz |
| Smallest phase margin over the lock window | 62.9 deg | 59.1 deg | 62.9 deg | at least 55 deg |
| Reference spur at the lock point | -78.1 dBc | -85.6 dBc | -75.1 dBc | at most -45 dBc |
| Lock time from reset release | 35.1 us | 35.1 us | 35.1 us | at most 50 us |
| Lock band and trim code | 6 and 8 | 4 and 10 | 9 and 6 | |
| Pump current, up and down | 397 and 398 uA | 315 and 316 uA | 501 and 502 uA | |
| Filter fit R1, C1, C2, R3, C3 with the vctrl load | 11.0 kOhm, 60.1 pF, 0.64 pF, 1.99 kOhm, 1.09 pF | 13.2 kOhm, 67.4 pF, 0.72 pF, 2.36 kOhm, 1.08 pF | 9.14 kOhm, 53.2 pF, 0.54 pF, 1.59 kOhm, 1.10 pF | |
| Divider delay, VCO edge to fb | 863 ps | 836 ps | 667 ps | |

The logic bench's corner parameter sets in tests/cases were written by `make model-cases` from these
blocks runs.

### 2.4 Phase detector and pump

The pump keeps its sources, reference loop and replica loop biased while disabled and steers every
pulse into its replica node, which the replica amplifier holds at the clamped output, so enabling it
moves vctrl by less than 0.4 mV. The pfd_cp bench measures whole periods in periodic steady state over
the control window, with 8 fixed-seed mismatch samples a corner (schematic). The spur there uses the
largest KVCO that the specification allows, 140 MHz/V.

| Figure (schematic) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Static phase error, no mismatch | 3.7 ps | 6.0 ps | 3.8 ps | |
| Static phase error, 8 mismatch samples | 13.2 ps | 23.5 ps | 12.0 ps | at most 40 ps |
| Reference spur at 140 MHz/V, 8 samples | -67.7 dBc | -65.0 dBc | -68.3 dBc | at most -45 dBc |
| pfd reset pulse | 231 ps | 312 ps | 167 ps | at least 150 ps |
| vctrl step at pump enable (blocks) | 0.30 mV | 0.35 mV | 0.29 mV | at most 5 mV |
| vctrl step at clamp release (blocks) | 4.2 mV | 2.4 mV | 6.7 mV | |
| Clamp buffer output resistance (blocks) | 355 Ohm | 373 Ohm | 335 Ohm | at most 500 Ohm |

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
| Largest phase error, last 30 cycles | settling | 3.6 ps | 9.3 ps | 9.8 ps | at most 40 ps |
| Drift of the mean over 0.3 us | settling | 0.13 ps | 0.32 ps | 0.49 ps | at most 1 ps |
| Model against the settling run, share of the step | model and settling | 5.6 % | 10.1 % | 10.5 % | at most 20 % |
| VCO cycles per fb cycle, 12 cycles | transistor | 32 | 32 | 32 | 32 |
| Pump charge of the wrong sign, 40 ps early and late | transistor | 0 of 2 | 0 of 2 | 0 of 2 | none |
| Output frequency error, last locked cycles | transistor | 94 ppm | 36 ppm | 10 ppm | at most 100 ppm |
| clk3g2 swing into 100 fF a side | transistor | 643 mVppd | 633 mVppd | 658 mVppd | at least 400 mV |
| clk1g6 swing, share of VDD | transistor | 102 % | 99 % | 103 % | at least 90 % |
| clk1g6 duty cycle | transistor | 50.2 % | 50.2 % | 50.1 % | 48 to 52 % (stretch) |
| Power of the analog blocks | transistor | 19.5 mW | 17.0 mW | 22.9 mW | at most 36 mW at tt |

The settling run lasts 3.5 us. The transistor run starts from the voltage of every node of cp, lf and
bias at the settling run's last point.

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
| VCO | 0.45 ps | 0.10 ps |
| pump and PFD | 0.6 ps | 0.21 ps |
| reference buffer and dividers | 0.3 ps | 0.02 ps |
| bias, ladder and tap | 0.3 ps | 0.90 ps (tap 0.67, tail line 0.59, pump line 0.12) |
| filter resistors | 0.1 ps | 0.07 ps |
| total | 0.9 ps | 0.93 ps, limit 1.5 ps |

The centre tap and the tail's bias line take more than their share, because the tap moves the VCO's
frequency and the beta multiplier's core carries flicker noise onto the tail. The estimate leaves out
supply noise and the inner stages of the dividers (signoff/pending).

The phase noise of each source is plotted in doc/phase_noise.png.

### 2.7 Controller

`make flow` takes snib_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd) into build/flow. Synthesis reads the SystemVerilog with slang, and the clock gates stay the
library's dlclkp_1 cells. Timing is repaired after the clock tree at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate, early and late. Both corners lie outside the 1.71
to 1.89 V supply range, so their slack is pessimistic. The clock tree is built from clkbuf_2 and
clkbuf_4 cells without delay buffers, because the tree is a large share of the power.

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
| Cells, without fill, taps and diodes | | | 3106 | |
| Cell area and utilisation | | | 30,891 um2, 66 % | |
| Routing DRC and antenna violations | | | 0 | at most 0 |
| Worst setup slack | 0.703 ns | 6.142 ns | | at least 0 |
| Worst hold slack | 0.420 ns | 0.117 ns | | at least 0 |
| Power while locked, clk_ref at 100 MHz | | | 0.973 mW | at most 1 mW |
| Lock time of the routed netlist in the model | | | 35.071 us | as the RTL |

The analog blocks draw 19.5 mW at tt (section 2.5), so the IP draws 20.5 mW in all against 36 mW.
The flow takes about 6 minutes on 2 cores, most of it in detailed routing, and the whole bench 8
minutes of wall time and 13 minutes of CPU time.

The logic bench closes the controller's loops around the real-number model in 21 cases, using each
corner's parameter set, and `logic_reset` checks that no output is unknown after reset in Icarus.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Logic bench failures | 0 of 21 cases | at most 0 | logic (RTL and model, three corners' parameter sets) |
| Outputs unknown after reset | 0 | at most 0 | logic_reset (Icarus) |
| Cold-start band and trim, tt, ss_hot, ff_cold | 6 and 8, 4 and 10, 9 and 6 | as the VCO bench on the extracted core | logic |
| Lock time with a second trim | 47.3 us | at most 50 us | logic, case second_trim |

### 2.8 Corner crossings

The blocks bench was run once at each crossing of process, temperature, supply and passives that the
specification's ranges allow, outside CI, by `make crossings` (extracted core among schematic blocks,
loop rows from the model). The corners and every figure are given in Snib corner crossings, and
the table below gives the rows that miss there.

| Corner | Process, temperature, supply, passives | Misses |
|---|---|---|
| ss_cold | ss, -40 C, 1.71 V, high | tap 0.911 V, tail drain 0.171 V, swing 212 mV, KVCO spread 2.004 and largest KVCO 146.4 MHz/V, clamp 894 Ohm, the model's filter fit 4.4 % against 3 % |
| ff_hot | ff, 125 C, 1.71 V, low | tap 1.109 V, peak 1.667 V |
| tt_rc_high | tt, 27 C, 1.80 V, high | KVCO spread 1.362, swing 283 mV |
| tt_rc_low | tt, 27 C, 1.80 V, low | none |
| ss_hot_rc_low | ss, 125 C, 1.71 V, low | tap 1.125 V, peak 1.749 V, oxide 1.604 V |
| ff_cold_rc_high | ff, -40 C, 1.89 V, high | tap 0.996 V, swing 234 mV, KVCO spread 1.770 and largest KVCO 143.6 MHz/V |
| ff_hot_drift | ff, 125 C, 1.89 V, low | tap 1.200 V, peak 1.774 V, oxide 1.700 V, calibration (3.2 GHz in the 15 MHz overlap of bands 7 and 8, inside neither band's quarter margin) |

Every divider, pump and reset-pulse row holds at every crossing, and so do the tuning range, the
band overlap and the loop rows wherever the model finished (1.76 to 2.76 MHz over the lock window,
at least 57.6 deg). The misses follow the VCO's tail current, which comes from the beta multiplier
and runs from 2.41 mA at ss_cold to 6.23 mA at ss_hot_rc_low, and the tap regulator's reference.
The swing and peak rows need amplitude regulation of the tail, which is not built. Every miss stands
in signoff/pending as a row of its own.

### 2.9 Temperature drift after calibration

The controller calibrates once and then holds band and trim while the die may move over the whole
-40 to 125 C range. `make drift` checks this in the model with model/drift.py: it calibrates on the
parameter set of one temperature with the project's rule, holds the codes at the other temperature of
the same process, supply and passives, and reads the lock point, the bandwidth and the phase margin
there. It has not produced a result yet, because the blocks runs at ss_cold and ff_hot_drift stopped
in their model part (section 2.8). The estimate below comes from a scratch run of the same functions
on the VCO curves of those two runs (extracted core) with the earlier ss_hot and ff_cold sets of the
schematic VCO, as given in Snib temperature drift.

| Case | Band and trim | vctrl before and after | Bandwidth and phase margin at lock | Lock |
|---|---|---|---|---|
| ss, -40 to 125 C | 3 and 9 | 0.739 and 0.536 V | 2.06 MHz, 65.4 deg | holds, 109 mV from V_lo |
| ss, 125 to -40 C | 4 and 9 | 0.928 and 1.166 V | 2.08 MHz, 65.3 deg | holds, 21 mV from V_hi |
| ff, -40 to 125 C | 10 and 4 | 0.955 V, then none | | lost, the band's top 42.6 MHz under 3.2 GHz |
| ff, 125 to -40 C | | | | calibration fails at 125 C |

At ss the held band moves by 20 to 23 MHz, the whole reserve that calibration keeps at either end of
the band. At ff it falls by 30 to 60 MHz between extracted runs, more than half a band's span, so no
choice of band at calibration holds it, and the extracted core's lock codes at ff_cold reach only
3.186 GHz at 125 C. The cause is the varactor string and the tail, which hang on the beta multiplier's
current. A V/R line of its own for the varactor string is the next step, and the cases stand in
signoff/pending.

### 2.10 Open items

Rows that are not met or not built yet are listed, each with its reason, in signoff/pending, which CI
prints. Besides the crossings and the drift above, they are the clamp's release step, which no row
holds yet, the jitter estimate's missing divider stages and supply noise, CI's CPU time (section 6),
and the VCO's supply pushing, a settled state for each VCO level, and rows on the tap and the tail
under mismatch. The VCO starts from rest and settles 1.24, 1.39 and 1.07 us after en at tt, ss_hot
and ff_cold on bands 15 and 0, inside the 2.0 us start step (`make startup`, extracted core among
schematic blocks, Snib VCO start-up).

A quiet reference for the VCO, an amplitude loop for its tail and a coil whose loss follows the
corner are built and reviewed on a development line kept in the repository's history. On that line
every row at the three corners holds but the VCO's supply pushing at ss_hot, and the jitter estimate
is 0.64 ps at tt. They are not in this release, because that line's clean-clone CI run took 49
minutes of wall time against the 45 allowed (Snib design failures, section 9, and Snib design review,
section 7).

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
| 1 | STATUS | read only | bit 0 lock, bit 1 cal_done, bit 2 cal_fail, bit 3 loss of lock (sticky, cleared by a read that returned it set) | 0x00 |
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
m = (n_lo + n_hi) >> 1, the code is 8 + floor((2 (1638 - 16 D) + u) / (2u)). Before that, 3.2 GHz
(4096 steps) must lie a quarter of D inside n_lo and n_hi, or the band moves one step and the trim is
repeated once. Calibration fails (cal_fail set, lock low, pump off, vctrl at V_mid, codes readable)
when a window's fine count disagrees with eight times its fb count, when the search ends on band 0 or
15 more than a band step from 3.2 GHz, when D is not positive, the code leaves 0 to 15 or the span
misses twice. A stalled VCO or a divider that runs on its own therefore fails calibration.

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
| Extracted wiring capacitance | 3025 fF in all |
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
where the schematic had them. core_coverage, the drawn core's own row, is then 211.4, 131.8 and
145.9 MHz at tt, ss_hot and ff_cold (extracted, core bench). The KVCO shift is given in section 2.2.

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
(Snib temperature drift), `make startup` starts the VCO from rest at the three corners (Snib VCO
start-up), and `make loop-whole` runs the whole transistor deck. The VCO bench runs its 16
bands on SNIB_JOBS ngspice runs at once (2 unless set), each in its own folder and on one thread.

CI runs `make setup test` through .ci/run: the unit tests, then `make layout` and `make extract`,
then the whole sign-off of both configurations at the three corners with the planted faults. Each
`signoff run` gets one job more than the machine has cores, so that each of snib's three planted
faults gets three and fault_c2_value runs blocks at its three corners side by side. Two whole
.ci/run passes on clean clones with an empty HOME took 37 minutes of wall time and 185 CPU minutes,
and 42 minutes and 216 CPU minutes, on 8 cores (the second on the tree of this release less this
sentence, the first on a tree that differs from it only in documents). Both ended SIGNOFF PASS for
snib and vco_core (spec 51 of 51, the three planted faults and fault_bank_gate_open caught). The CPU
time is over the 150 minutes aimed at, which signoff/pending lists. On a machine of 2 cores the same
work would need about 93 minutes (an estimate from the CPU time, not a run), close to CI's limit of
120. A blocks run takes about 20 CPU minutes a corner, a loop run about 12 and logic_flow 13, and
fault_c2_value repeats blocks at every corner.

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
| doc/ | design review, design failures, corner crossings, temperature drift, plots |
