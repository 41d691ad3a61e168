* ----------------------------------------------------------------------------
*  snib.spice    analog top of the Snib clock generator
* ----------------------------------------------------------------------------

* The controller's pins (band, trim, cal, cp_en, en) are ports here, so that
* a bench or the controller's netlist drives them from outside. vco_core's
* supply pin is the quiet rail, which holds its varactor bias string.

.subckt snib_analog vdd vss ref_in clk3g2_p clk3g2_n clk1g6 clk_ref fb ph0 ph1 ph2 ph3
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 cal_lo cal_mid cal_hi cp_en en

* ----------------------------------------------------------------------------
*  References and oscillator
* ----------------------------------------------------------------------------

xbias  vdd vss en ib_ref ib_cml ib_buf ib_reg ib_cp               bias
xqref  vdd vss en ib_ref vq ibase                                 qref
xtap   vdd vss ib_reg vq vtap                                     tap_reg
xamp   p n vtap vq ibase itail en vdd vss                         amp_reg
xtail  tail itail en vss                                          vco_tail
xcoil  p n vtap vss                                               coil
xcore  p n tail vctrl vmid band0 band1 band2 band3
+      trim0 trim1 trim2 trim3 vq vss                             vco_core

* ----------------------------------------------------------------------------
*  Outputs and divider chain
* ----------------------------------------------------------------------------

xout   p n clk3g2_p clk3g2_n ib_buf vdd vss                       outbuf
xdiv2  p n half_p half_n ib_cml vdd vss                           div2_cml
xconv  half_p half_n clk1g6 vdd vss                               cml2cmos
xtspc  clk1g6 clk800 vdd vss                                      div2_tspc
xdiv8  clk800 fb ph0 ph1 ph2 ph3 vdd vss                          div8

* ----------------------------------------------------------------------------
*  Phase detector, pump and filter
* ----------------------------------------------------------------------------

xrefb  ref_in clk_ref vdd vss                                     refbuf
xpfd   clk_ref fb up upb dn dnb vdd vss                           pfd
xcp    up upb dn dnb pump vicp ib_cp cp_en vdd vss                cp
xlf    pump vctrl cal_lo cal_mid cal_hi vlo vmid vhi vicp
+      ib_reg vq vdd vss                                          lf

* wire estimates between blocks
cw_vctrl  vctrl   vss  10f
cw_vmid   vmid    vss  15f
cw_refclk clk_ref vss  12f
cw_fb     fb      vss  12f
cw_half_p half_p  vss  5f
cw_half_n half_n  vss  5f
cw_clk800 clk800  vss  6f

.ends snib_analog
