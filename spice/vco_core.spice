* ----------------------------------------------------------------------------
*  vco_core.spice    cross-coupled pair, MIM bank and varactor array
* ----------------------------------------------------------------------------

.subckt vco_core p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vdd vss

* ----------------------------------------------------------------------------
*  Cross-coupled pair
* ----------------------------------------------------------------------------

* 40 fingers of 5 um: gm of about 22 mS a side at ss_hot, for a small-signal
* loop gain of 2.5 on band 15 against the tank's 128 Ohm a side
xmp   p     n     tail  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn   n     p     tail  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40
+     ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
*  Fixed capacitance
* ----------------------------------------------------------------------------

* fixed MIM, trimmed to put band 0 at 3.45 GHz at V_mid
xcfp  p     vss   sky130_fd_pr__cap_mim_m3_1 w=22.98 l=22.98
xcfn  n     vss   sky130_fd_pr__cap_mim_m3_1 w=22.98 l=22.98

* ----------------------------------------------------------------------------
*  Switched MIM bank
* ----------------------------------------------------------------------------
* Bit k holds 2^k units a side. An off switch leaves its MIM in series with
* the drain junction, and the xhigh_po resistor to the tank node keeps that
* drain at the tank's DC level instead of floating.
* Unit: a 5.6 um square MIM (63 fF) gives a 52 fF step with the off junction
* in series; eight 3 um fingers (about 18 Ohm on) hold the unit's Q near 40.

* bit 0, 1 unit
xkp0  p     sp0   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=1
xsp0  sp0   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp0  sp0   p     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10
xkn0  n     sn0   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=1
xsn0  sn0   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn0  sn0   n     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10

* bit 1, 2 units
xkp1  p     sp1   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xsp1  sp1   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=16
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp1  sp1   p     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10
xkn1  n     sn1   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xsn1  sn1   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=16
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn1  sn1   n     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10

* bit 2, 4 units
xkp2  p     sp2   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=4
xsp2  sp2   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=32
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp2  sp2   p     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10
xkn2  n     sn2   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=4
xsn2  sn2   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=32
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn2  sn2   n     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10

* bit 3, 8 units
xkp3  p     sp3   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=8
xsp3  sp3   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=64
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp3  sp3   p     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10
xkn3  n     sn3   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=8
xsn3  sn3   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=64
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn3  sn3   n     vss   sky130_fd_pr__res_xhigh_po w=0.35 l=10

* ----------------------------------------------------------------------------
*  Varactor array
* ----------------------------------------------------------------------------
* Each unit is a pfet_01v8 with its gate on the tank and source, drain and
* well on the group's control node. A group that is off is parked at vpark,
* so switching it moves the slope but not the frequency at V_mid.
* Unit: w=1 l=1, about 5.4 fF/V a side with the tank's swing, 3.4 % of KVCO
* at 3.2 GHz. The group sizes follow the per-band sizing, refitted to the
* slopes measured with each band's own swing.

* always on, 17 units a side
xvpcb  vctrl   p     vctrl   vctrl   sky130_fd_pr__pfet_01v8 w=1 l=1 m=17
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvncb  vctrl   n     vctrl   vctrl   sky130_fd_pr__pfet_01v8 w=1 l=1 m=17
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit b0, 1 unit a side
xvpc0  c0   p     c0   c0   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnc0  c0   n     c0   c0   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit b1, 1 unit a side
xvpc1  c1   p     c1   c1   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnc1  c1   n     c1   c1   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit b2, 3 units a side
xvpc2  c2   p     c2   c2   sky130_fd_pr__pfet_01v8 w=1 l=1 m=3
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnc2  c2   n     c2   c2   sky130_fd_pr__pfet_01v8 w=1 l=1 m=3
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit b3, 7 units a side
xvpc3  c3   p     c3   c3   sky130_fd_pr__pfet_01v8 w=1 l=1 m=7
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnc3  c3   n     c3   c3   sky130_fd_pr__pfet_01v8 w=1 l=1 m=7
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit t0, 1 unit a side
xvpd0  d0   p     d0   d0   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnd0  d0   n     d0   d0   sky130_fd_pr__pfet_01v8 w=1 l=1 m=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit t1, 2 units a side
xvpd1  d1   p     d1   d1   sky130_fd_pr__pfet_01v8 w=1 l=1 m=2
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnd1  d1   n     d1   d1   sky130_fd_pr__pfet_01v8 w=1 l=1 m=2
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit t2, 4 units a side
xvpd2  d2   p     d2   d2   sky130_fd_pr__pfet_01v8 w=1 l=1 m=4
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnd2  d2   n     d2   d2   sky130_fd_pr__pfet_01v8 w=1 l=1 m=4
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit t3, 8 units a side
xvpd3  d3   p     d3   d3   sky130_fd_pr__pfet_01v8 w=1 l=1 m=8
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnd3  d3   n     d3   d3   sky130_fd_pr__pfet_01v8 w=1 l=1 m=8
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Group switches
* ----------------------------------------------------------------------------
* A transmission gate to vctrl when the bit is set, to vpark when not, and a
* minimum inverter for the bit's complement. The
* gates are 4 um wide because a group's capacitance through them sets how fast
* the group follows vctrl (about 0.1 ns), and the tank pumps charge into the
* group at start-up.

* b0
xib0n  b0b   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0p  b0b   b0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb0n  c0    b0    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb0p  c0    b0b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb0n  c0    b0b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb0p  c0    b0    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* b1
xib1n  b1b   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p  b1b   b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb1n  c1    b1    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb1p  c1    b1b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb1n  c1    b1b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb1p  c1    b1    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* b2
xib2n  b2b   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p  b2b   b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb2n  c2    b2    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb2p  c2    b2b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb2n  c2    b2b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb2p  c2    b2    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* b3
xib3n  b3b   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p  b3b   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb3n  c3    b3    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb3p  c3    b3b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb3n  c3    b3b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb3p  c3    b3    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* t0
xit0n  t0b   t0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit0p  t0b   t0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt0n  d0    t0    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgt0p  d0    t0b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt0n  d0    t0b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt0p  d0    t0    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* t1
xit1n  t1b   t1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit1p  t1b   t1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt1n  d1    t1    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgt1p  d1    t1b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt1n  d1    t1b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt1p  d1    t1    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* t2
xit2n  t2b   t2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit2p  t2b   t2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt2n  d2    t2    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgt2p  d2    t2b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt2n  d2    t2b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt2p  d2    t2    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* t3
xit3n  t3b   t3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit3p  t3b   t3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt3n  d3    t3    vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xgt3p  d3    t3b   vctrl vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt3n  d3    t3b   vpark vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xqt3p  d3    t3    vpark vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
*  Amplitude damping
* ----------------------------------------------------------------------------
* The tank's parallel resistance falls with frequency, so the upper bands
* would swing past the 1.6 V peak limit. A differential resistor across the
* tank is switched in by b3b (bands 0 to 7) and another by b2b (bands 0 to 3
* and 8 to 11), which grades the loss with the band. The switches sit at the
* tank's virtual ground, so they see no swing.

* b3b, 1.4 kOhm across the tank
xdpa  p     dpa   vss   sky130_fd_pr__res_high_po w=1.41 l=1.4
xdsa  dpa   b3b   dna   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdna  dna   n     vss   sky130_fd_pr__res_high_po w=1.41 l=1.4

* b2b, 3.3 kOhm across the tank
xdpb  p     dpb   vss   sky130_fd_pr__res_high_po w=1.41 l=5.5
xdsb  dpb   b2b   dnb   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdnb  dnb   n     vss   sky130_fd_pr__res_high_po w=1.41 l=5.5

* ----------------------------------------------------------------------------
*  Wire estimates
* ----------------------------------------------------------------------------

* tank routing to pair, bank, varactors and loads
cwp   p     vss   150f
cwn   n     vss   150f
cwt   tail  vss   10f
cwc   vctrl vss   10f
cwc0   c0    vss   2f
cwc1   c1    vss   2f
cwc2   c2    vss   2f
cwc3   c3    vss   2f
cwd0   d0    vss   2f
cwd1   d1    vss   2f
cwd2   d2    vss   2f
cwd3   d3    vss   2f

.ends vco_core
