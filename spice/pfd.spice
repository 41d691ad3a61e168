* ----------------------------------------------------------------------------
*  pfd.spice    static NAND phase-frequency detector with reset delay
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
*  Reference flip-flop, D tied high
* ----------------------------------------------------------------------------

* edge-triggered NAND flip-flop with clear, 2 um pfets and nfet stacks
* widened to 1.5 um (two) and 2 um (three) for like edges

xpu1a  u1    u4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu1b  u1    u2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu1a  u1    u4    su1   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnu1b  su1   u2    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu2a  u2    u1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu2b  u2    ref   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu2c  u2    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2a  u2    u1    su21  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2b  su21  ref   su22  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2c  su22  rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu3a  u3    u2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu3b  u3    ref   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu3c  u3    u4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3a  u3    u2    su31  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3b  su31  ref   su32  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3c  su32  u4    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu4a  u4    u3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu4b  u4    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4a  u4    u3    su4   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnu4b  su4   rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpuqa  qu    u2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuqb  qu    qbu   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuqa  qu    u2    suq   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnuqb  suq   qbu   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpuqba qbu   qu    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuqbb qbu   u3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuqbc qbu   rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuqba qbu   qu    suqb1 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuqbb suqb1 u3    suqb2 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuqbc suqb2 rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Feedback flip-flop, D tied high
* ----------------------------------------------------------------------------

* same sizes as the reference side

xpd1a  d1    d4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1b  d1    d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1a  d1    d4    sd1   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd1b  sd1   d2    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd2a  d2    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2b  d2    fb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2c  d2    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2a  d2    d1    sd21  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2b  sd21  fb    sd22  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2c  sd22  rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3a  d3    d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3b  d3    fb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3c  d3    d4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3a  d3    d2    sd31  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3b  sd31  fb    sd32  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3c  sd32  d4    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4a  d4    d3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4b  d4    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4a  d4    d3    sd4   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd4b  sd4   rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdqa  qd    d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdqb  qd    qbd   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndqa  qd    d2    sdq   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xndqb  sdq   qbd   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdqba qbd   qd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdqbb qbd   d3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdqbc qbd   rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndqba qbd   qd    sdqb1 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndqbb sdqb1 d3    sdqb2 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndqbc sdqb2 rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Reset with delay
* ----------------------------------------------------------------------------

* NAND and two inverters give pulses of about 250 ps at tt and 190 ps
* at ff_cold, above the 150 ps floor. The second inverter is wide
* because it drives six gates.
xpra   rst0  qu    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb   rst0  qd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnra   rst0  qu    sr    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrb   sr    qd    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr1   rst1  rst0  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+      ad=0.377 as=0.377 pd=3.18 ps=3.18
xnr1   rst1  rst0  vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpr2   rstb  rst1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr2   rstb  rst1  vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+      ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
*  Complementary outputs
* ----------------------------------------------------------------------------

* The pass gate matches one inverter, so each pair switches together.
* Skewed last stages make each output switch overlap its dummy at both
* edges (up side pulls down hard, dn side pulls up hard). A gap lets the
* source charge its drain node, and that moved about 10 fC a cycle onto
* the pump output.
xpuo1  ux1   qu    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuo1  ux1   qu    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuo2  ux2   ux1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuo2  ux2   ux1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuo3  upb   ux2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xnuo3  upb   ux2   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xput   ux3   vss   ux1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnut   ux3   vdd   ux1   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuo4  up    ux3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xnuo4  up    ux3   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

xpdo1  dx1   qd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndo1  dx1   qd    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdo2  dx2   dx1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndo2  dx2   dx1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdo3  dnb   dx2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xndo3  dnb   dx2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdt   dx3   vss   dx1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt   dx3   vdd   dx1   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
* The narrow pull-down on dn sets the down switch's turn-off, which
* balances the charge of the two sides at zero phase error (about 30 ps
* of offset per um of width).
xpdo4  dn    dx3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xndo4  dn    dx3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_rstb rstb vss 3f
cw_up   up   vss 4f
cw_upb  upb  vss 4f
cw_dn   dn   vss 4f
cw_dnb  dnb  vss 4f

.ends pfd
