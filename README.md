# Snib

Snib is a 3.2 GHz integer-N clock generator IP for a system on chip, on SKY130 at 1.8 V. It
multiplies a 100 MHz reference by 32 in a type-II, third-order charge-pump PLL around an NMOS
cross-coupled LC VCO. Each bit of the VCO's 4-bit MIM bank also switches varactor units, so the tuning
gain (KVCO) and the loop bandwidth stay flat from band to band. A 4-bit gain trim adds further units.
The outputs are a 3.2 GHz differential CML clock and a 1.6 GHz CMOS clock. Every analog block is a
hand-written SPICE subcircuit on the kit's devices.

## 1 Block diagram

Double lines are differential.

```
ref_in -- refbuf --+-- pfd -- cp -- lf -- vctrl --> vco_core ==== coil (centre tap <- tap_reg)
                   |    ^                             ||   tail <- vco_tail
                   |    |                             ||==> outbuf ====> clk3g2_p/n
                   |    |                             ||==> div2_cml ==> cml2cmos --+--> clk1g6
                   |    +-- fb <-- div8 <-- div2_tspc <-----------------------------+
                   |                |  ph[3:0]
                   +--> clk_ref   (controller, not built yet: band, trim, cal, cp_en, en)
bias --> bias lines to every block;  lf ladder and clamp buffer --> V_lo V_mid V_hi V_icp
```

## 2 Results

Every figure below comes from simulation of the schematic, with junction areas and estimated wire
loads, in ngspice on the kit's models. None comes from an extracted layout or from the model yet.
The loop figures come from the loop bench of one whole sign-off run (`signoff run
signoff/snib.toml`), and the block figures from the blocks bench of one sign-off run at each corner.

The closed loop of the whole transistor deck is given below at each corner. It starts from the band
and trim that the VCO bench gives for 3.2 GHz, with vctrl preset from a short open-loop run of the
whole deck and a 0.5 ns phase error at the pfd, and runs for 1.6 us.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Largest phase error at the pfd, last 30 cycles | 29.2 ps | 30.0 ps | 16.2 ps | at most 40 ps |
| Error of the mean output frequency, last 30 cycles | 10 ppm | 9 ppm | 10 ppm | at most 100 ppm |
| clk3g2 swing into 100 fF a side | 677 mVppd | 632 mVppd | 726 mVppd | at least 400 mV |
| clk1g6 swing into 150 fF, share of VDD | 102 % | 99 % | 103 % | at least 90 % |
| clk1g6 duty cycle | 50.2 % | 50.2 % | 50.0 % | 48 to 52 % (stretch) |
| Power of the analog blocks, locked | 19.5 mW | 15.3 mW | 24.7 mW | at most 36 mW at tt |
| Lock band and trim | 7 and 8 | 3 and 13 | 10 and 6 | |
| CPU time per simulated microsecond | 591 s | 568 s | 632 s | |

The static phase error of the pfd and pump bench, over the control window with 8 mismatch samples at
each corner, is at most 32.6 ps (ss_hot) against 40 ps.

The CPU time depends on the load of the machine. The figures above come from the second whole run,
with the other benches of the run sharing 8 cores, where the 1.6 us closed run of the whole deck took
16 to 18 minutes a corner. In the first whole run, on a machine loaded with other simulations, the same
runs took 1004 to 1104 s a simulated microsecond, or 28 to 31 minutes a corner. The Snib architecture
(section 6) sets 25 minutes a corner, and the specification 30 minutes, as the point where a settling
run with behavioural oscillator and dividers and ten reference cycles on transistors take the whole
run's place.

The VCO's tuning curves of all 16 bands over the control window, after the gain trim, are summarised
below at each corner. KVCO is the local slope over V_mid plus or minus 0.25 V, which is what the loop
sees. The secant from V_lo to V_hi, which the trim equalises, is given beside it.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency (band 15 at V_lo) | 2.909 GHz | 2.767 GHz | 3.011 GHz | at most 3.13 GHz |
| Highest frequency (band 0 at V_hi) | 3.482 GHz | 3.361 GHz | 3.600 GHz | at least 3.27 GHz |
| Smallest overlap of adjacent bands | 30.6 MHz | 37.2 MHz | 22.1 MHz | at least 10 MHz |
| Local KVCO, smallest to largest | 98 to 127 MHz/V | 77 to 148 MHz/V | 91 to 122 MHz/V | 70 to 140 MHz/V |
| Local KVCO spread | 1.29 | 1.92 (unmet) | 1.345 | at most 1.35 |
| Secant KVCO, smallest to largest | 100 to 104 MHz/V | 102 to 106 MHz/V | 99 to 103 MHz/V | |
| Trim codes chosen | 8 to 9 | 11 to 13 | 5 to 8 | 0 to 15 |
| Smallest tank swing, single-ended | 911 mVpp | 624 mVpp | 1053 mVpp | at least 600 mVpp |
| Centre-tap voltage | 1.038 V | 1.084 V | 1.017 V | 1.0 to 1.1 V |
| Tail drain voltage | 0.41 V | 0.40 V | 0.41 V | at least 0.25 V |
| vctrl load of vco_core | 321 to 538 fF | 366 to 522 fF | 314 to 551 fF | |

The blocks bench also measures the pump, filter and dividers at each corner, as below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pump current, up and down | 397 and 398 uA | 315 and 316 uA | 501 and 504 uA |
| pfd reset pulse | 251 ps | 332 ps | 188 ps |
| Clamp buffer output resistance | 355 Ohm | 373 Ohm | 335 Ohm |
| Divide ratio at 2.95, 3.2 and 3.45 GHz | 32 | 32 | 32 |
| div8 clocks to the main cycle from an unused state | 5 | 5 | 5 |
| outbuf swing, driven at the worst tank swing | 601 mVppd | 562 mVppd | 617 mVppd |

The lock transient and the tuning curves are plotted in doc/lock_transient.png and
doc/vco_curves.png by `make plots`.

Rows that are not met or not built yet are listed, each with its reason, in signoff/pending. The
local KVCO spread at ss_hot is the one row that is built and unmet.

## 3 Set-up and use

The project needs the sign-off command `signoff`, ngspice, Python 3 with NumPy and the SKY130 kit
under `$PDK_ROOT`. Only a run of `signoff run signoff/snib.toml` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The two commands below do all the set-up and work. The first runs the main job, the closed loop of the
whole transistor deck at the typical corner. The second runs the tests, then the whole sign-off.

```
make setup lock
make setup test
```

`make plots` draws the tuning curves and the lock transient into doc/, and `make blocks` runs the block
benches at the typical corner.

## 4 Layout of the repository

The folders are listed below.

| Folder | Content |
|---|---|
| spice/ | one subcircuit a block, and the analog top snib.spice |
| benches/ | the block benches (blocks), the closed loop (loop), the PFD and pump bench (pfd_cp) |
| model/ | the per-band sizing routine and the gain trim rule |
| behavioural/ | the behavioural loop deck used to close the loop before the transistors |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement and of the sizing routine |
| doc/ | design review, design failures, plots |
