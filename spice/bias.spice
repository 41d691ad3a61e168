* ----------------------------------------------------------------------------
*  bias.spice    beta multiplier and V/R references for every block
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ib_ref ib_cml ib_buf ib_reg ib_cp

* ----------------------------------------------------------------------------
*  Enable
* ----------------------------------------------------------------------------

xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      $ minimum inverter
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Beta multiplier, 5 uA a branch
* ----------------------------------------------------------------------------

* mirror top
xbp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2           $ 0.2 V overdrive, long for output resistance
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+    ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit and 4x devices, source resistor
xbn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1           $ same W and L as the ib_reg unit
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4        $ K = 4
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs  vs vss vss sky130_fd_pr__res_high_po w=0.35 l=13.4        $ 14.3 kOhm sets 5 uA

* start-up
* The sense node is pulled up by a long pfet of about 1 uA and pulled down by
* the core's nfet gate, so the kick device is on only while the core is dead.
xsup  su  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8       $ weak pull-up
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn  su  vn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15       $ overpowers the pull-up once running
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick vp  su  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1       $ a few uA of kick is enough
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
xoffp vp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     $ minimum switches
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vn  enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffs su  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_vp vp vss 5f
cw_vn vn vss 5f

* ----------------------------------------------------------------------------
*  Amplifier tail lines
* ----------------------------------------------------------------------------

* 20 uA into each reference, 4 units of w=2 l=1
xtpr ib_reg vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4    $ 4 x 5 uA
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpc ib_cp  vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4    $ 4 x 5 uA
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpq ib_ref vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4    $ 4 x 5 uA
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xrer ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 $ 4 line units
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xrec ib_cp  ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 $ 4 line units
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xreq ib_ref ib_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 $ 4 line units
+    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  VDD fraction, 0.25 VDD
* ----------------------------------------------------------------------------

* four like segments, the switch in the bottom one
xrd1 vdd  vd1  vss sky130_fd_pr__res_high_po w=0.35 l=79      $ 80 kOhm, 5.6 uA in the string
xrd2 vd1  vd2  vss sky130_fd_pr__res_high_po w=0.35 l=79
xrd3 vd2  vfr  vss sky130_fd_pr__res_high_po w=0.35 l=79
xrd4 vfr  vds  vss sky130_fd_pr__res_high_po w=0.35 l=79
xdsw vds  en   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15      $ 0.3 % of a segment when on
+    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
*  V/R amplifier
* ----------------------------------------------------------------------------

* pfet input pair, because the inputs sit at 0.45 V
xat  at   vp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2      $ 10 uA tail
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1  am   vr   at  vdd sky130_fd_pr__pfet_01v8 w=8 l=1          $ wide for headroom under the tail
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2  vg   vfr  at  vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xa3  am   am   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1          $ long for gain
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4  vg   am   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc  vdd  vg   sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ dominant pole, holds vg to vdd

* ----------------------------------------------------------------------------
*  V/R current, 25 uA, and the lines
* ----------------------------------------------------------------------------

* The mirror gate vg sits near 0.45 V, which keeps the amplifier's nfet load
* and its pfet pair in saturation down to 1.71 V.
xq0  vr   vg   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1          $ one pfet unit, 25 uA
+    ad=1.74 as=1.74 pd=12.58 ps=12.58
xrr  vr   vss  vss sky130_fd_pr__res_high_po w=0.35 l=16.55     $ 18 kOhm for 0.25 VDD / 25 uA

xqc  ib_cml vg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=4    $ 4 x 25 uA
+    ad=1.74 as=1.74 pd=12.58 ps=12.58
xqb  ib_buf vg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=4    $ 4 x 25 uA
+    ad=1.74 as=1.74 pd=12.58 ps=12.58

* 100 uA into each reference, 4 units of w=4 l=0.5
xrc  ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 $ 4 line units
+    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb  ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 $ 4 line units
+    ad=1.16 as=1.16 pd=8.58 ps=8.58

* off state
xoffg vg  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     $ minimum switches
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofc  ib_cml enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofb  ib_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofr  ib_reg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofp  ib_cp  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofq  ib_ref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_vg  vg  vss 5f
cw_vr  vr  vss 3f

.ends bias
