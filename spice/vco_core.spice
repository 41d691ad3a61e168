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
xcfp  p     vss   sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcfn  n     vss   sky130_fd_pr__cap_mim_m3_1 w=18 l=18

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
* Each unit is two pfet_01v8 halves with source, drain and well on the group's
* control node. Each half's gate is coupled to the tank by its own MIM and
* biased through res_xhigh_po, one half at vbh and the other at vbl, so the
* two C-V edges sit about 0.65 V apart and their sum is nearly linear over the
* control window. A group that is off is parked at vpark, so switching it
* moves the slope but not the frequency at V_mid.
* Half unit: w=0.8 l=1 behind a 5 um square MIM (about 52 fF). A unit gives
* about 5.6 fF/V a side at tt with the tank's swing, 3.4 % of KVCO at 3.2 GHz.
* Each group's gate node has one 147 kOhm resistor, so a node of the 17-unit
* group settles in about 0.15 us; smaller resistors would load the tank.

* always on, 17 units a side
xkcbph  p     gcbph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
xrcbph  gcbph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvcbph  vctrl gcbph   vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=17
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkcbpl  p     gcbpl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
xrcbpl  gcbpl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvcbpl  vctrl gcbpl   vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=17
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkcbnh  n     gcbnh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
xrcbnh  gcbnh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvcbnh  vctrl gcbnh   vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=17
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkcbnl  n     gcbnl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=17
xrcbnl  gcbnl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvcbnl  vctrl gcbnl   vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=17
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit b0, 1 unit a side
xkc0ph  p     gc0ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc0ph  gc0ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc0ph  c0    gc0ph   c0    c0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc0pl  p     gc0pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc0pl  gc0pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc0pl  c0    gc0pl   c0    c0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc0nh  n     gc0nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc0nh  gc0nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc0nh  c0    gc0nh   c0    c0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc0nl  n     gc0nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc0nl  gc0nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc0nl  c0    gc0nl   c0    c0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit b1, 1 unit a side
xkc1ph  p     gc1ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc1ph  gc1ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc1ph  c1    gc1ph   c1    c1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc1pl  p     gc1pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc1pl  gc1pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc1pl  c1    gc1pl   c1    c1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc1nh  n     gc1nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc1nh  gc1nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc1nh  c1    gc1nh   c1    c1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc1nl  n     gc1nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrc1nl  gc1nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc1nl  c1    gc1nl   c1    c1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit b2, 3 units a side
xkc2ph  p     gc2ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
xrc2ph  gc2ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc2ph  c2    gc2ph   c2    c2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=3
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc2pl  p     gc2pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
xrc2pl  gc2pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc2pl  c2    gc2pl   c2    c2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=3
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc2nh  n     gc2nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
xrc2nh  gc2nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc2nh  c2    gc2nh   c2    c2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=3
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc2nl  n     gc2nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3
xrc2nl  gc2nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc2nl  c2    gc2nl   c2    c2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=3
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit b3, 7 units a side
xkc3ph  p     gc3ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7
xrc3ph  gc3ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc3ph  c3    gc3ph   c3    c3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=7
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc3pl  p     gc3pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7
xrc3pl  gc3pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc3pl  c3    gc3pl   c3    c3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=7
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc3nh  n     gc3nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7
xrc3nh  gc3nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc3nh  c3    gc3nh   c3    c3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=7
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkc3nl  n     gc3nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7
xrc3nl  gc3nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvc3nl  c3    gc3nl   c3    c3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=7
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit t0, 1 unit a side
xkd0ph  p     gd0ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrd0ph  gd0ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd0ph  d0    gd0ph   d0    d0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd0pl  p     gd0pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrd0pl  gd0pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd0pl  d0    gd0pl   d0    d0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd0nh  n     gd0nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrd0nh  gd0nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd0nh  d0    gd0nh   d0    d0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd0nl  n     gd0nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xrd0nl  gd0nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd0nl  d0    gd0nl   d0    d0    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=1
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit t1, 2 units a side
xkd1ph  p     gd1ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xrd1ph  gd1ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd1ph  d1    gd1ph   d1    d1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=2
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd1pl  p     gd1pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xrd1pl  gd1pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd1pl  d1    gd1pl   d1    d1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=2
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd1nh  n     gd1nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xrd1nh  gd1nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd1nh  d1    gd1nh   d1    d1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=2
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd1nl  n     gd1nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xrd1nl  gd1nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd1nl  d1    gd1nl   d1    d1    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=2
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit t2, 4 units a side
xkd2ph  p     gd2ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xrd2ph  gd2ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd2ph  d2    gd2ph   d2    d2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=4
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd2pl  p     gd2pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xrd2pl  gd2pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd2pl  d2    gd2pl   d2    d2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=4
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd2nh  n     gd2nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xrd2nh  gd2nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd2nh  d2    gd2nh   d2    d2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=4
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd2nl  n     gd2nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xrd2nl  gd2nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd2nl  d2    gd2nl   d2    d2    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=4
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit t3, 8 units a side
xkd3ph  p     gd3ph   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8
xrd3ph  gd3ph   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd3ph  d3    gd3ph   d3    d3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=8
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd3pl  p     gd3pl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8
xrd3pl  gd3pl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd3pl  d3    gd3pl   d3    d3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=8
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd3nh  n     gd3nh   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8
xrd3nh  gd3nh   vbh   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd3nh  d3    gd3nh   d3    d3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=8
+     ad=0.232 as=0.232 pd=2.18 ps=2.18
xkd3nl  n     gd3nl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8
xrd3nl  gd3nl   vbl   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20
xvd3nl  d3    gd3nl   d3    d3    sky130_fd_pr__pfet_01v8 w=0.8 l=1 m=8
+     ad=0.232 as=0.232 pd=2.18 ps=2.18

* ----------------------------------------------------------------------------
*  Varactor bias
* ----------------------------------------------------------------------------
* vdd is the quiet rail (1.60 V) in the top. vrep sits the Vsg of a pfet_01v8
* of the unit's length below it, and that Vsg moves with temperature and
* process as the unit's C-V edge does. vbh and vbl sit 0.05 and 0.70 of the
* Vsg below the rail. vbl therefore rises about 0.8 mV/K, while vbh, which
* must sit close to the rail, moves only about 0.06 mV/K.
* vbh is held near 1.55 V so that the upper halves' oxide stays near 1.48 V
* with vctrl at V_lo and 0.40 V of swing.
* The replica runs at about 0.1 uA/um, where its Vsg falls about 1.1 mV/K.

xpr   vrep  vrep  vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 m=6      $ replica, 4.8 uA at tt
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs   vrep  vss   vss   sky130_fd_pr__res_high_po w=0.5 l=45         $ 19.4 uA in all at tt
xrt   vdd   vbh   vss   sky130_fd_pr__res_high_po w=0.5 l=4.25
xrm   vbh   vbl   vss   sky130_fd_pr__res_high_po w=0.5 l=66.03
xrb   vbl   vrep  vss   sky130_fd_pr__res_high_po w=0.5 l=29.72
xcbh  vbh   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50                $ 5 pF against 5 pF of gate nodes
xcbl  vbl   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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
* tank's virtual ground, so they see no swing. That is also the tank's DC
* level, where an nfet alone has about 0.63 V of gate drive at ss_hot and
* hardly conducts, so each switch has a pfet beside it.

* b3b, 1.4 kOhm across the tank
xdpa  p     dpa   vss   sky130_fd_pr__res_high_po w=1.41 l=1.4
xdsa  dpa   b3b   dna   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpsa dpa   b3    dna   vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdna  dna   n     vss   sky130_fd_pr__res_high_po w=1.41 l=1.4

* b2b, 3.3 kOhm across the tank
xdpb  p     dpb   vss   sky130_fd_pr__res_high_po w=1.41 l=5.5
xdsb  dpb   b2b   dnb   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpsb dpb   b2    dnb   vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdnb  dnb   n     vss   sky130_fd_pr__res_high_po w=1.41 l=5.5

.ends vco_core
