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

RESULTS_TABLE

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
