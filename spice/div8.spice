* ----------------------------------------------------------------------------
*  div8.spice    static self-correcting Johnson divide-by-8
* ----------------------------------------------------------------------------

.subckt div8 clk fb ph0 ph1 ph2 ph3 vdd vss

* ----------------------------------------------------------------------------
*  Clock buffer
* ----------------------------------------------------------------------------

xcbp   clkb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcbn   clkb  clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcip   clki  clkb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcin   clki  clkb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Flip-flops, capturing on the rising edge of clk
* ----------------------------------------------------------------------------

* Transmission-gate master-slave stages. Stage k latches its input onto yK
* and its complement onto sK. The next stage's input gate is fed from yK, an
* inverter outside the keeper loop, because charge sharing with the next
* master can flip a slave node that drives it directly.
* The state bits are q0 = s0, q1 = y1, q2 = y2 and q3 = y3.

* stage 0
xi0n   m0    clkb  y3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p   m0    clki  y3    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0p   mb0   m0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0n   mb0   m0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf0p   mf0   mb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf0n   mf0   mb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n   m0    clki  mf0   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0p   m0    clkb  mf0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0n   s0    clki  mb0   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0p   s0    clkb  mb0   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0p   sb0   s0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0n   sb0   s0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p   sf0   sb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg0n   sf0   sb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0n   s0    clkb  sf0   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0p   s0    clki  sf0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy0p   y0    s0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy0n   y0    s0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
xi1n   m1    clkb  nxt1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p   m1    clki  nxt1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p   mb1   m1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1n   mb1   m1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf1p   mf1   mb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf1n   mf1   mb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n   m1    clki  mf1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p   m1    clkb  mf1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1n   s1    clki  mb1   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1p   s1    clkb  mb1   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p   sb1   s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n   sb1   s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p   sf1   sb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n   sf1   sb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n   s1    clkb  sf1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p   s1    clki  sf1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy1p   y1    s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy1n   y1    s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xi2n   m2    clkb  y1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p   m2    clki  y1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p   mb2   m2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2n   mb2   m2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf2p   mf2   mb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf2n   mf2   mb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n   m2    clki  mf2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p   m2    clkb  mf2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2n   s2    clki  mb2   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2p   s2    clkb  mb2   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p   sb2   s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n   sb2   s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p   sf2   sb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n   sf2   sb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n   s2    clkb  sf2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p   s2    clki  sf2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy2p   y2    s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy2n   y2    s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
xi3n   m3    clkb  y2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p   m3    clki  y2    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3p   mb3   m3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3n   mb3   m3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf3p   mf3   mb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf3n   mf3   mb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3n   m3    clki  mf3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3p   m3    clkb  mf3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3n   s3    clki  mb3   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3p   s3    clkb  mb3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p   sb3   s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n   sb3   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3p   sf3   sb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3n   sf3   sb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3n   s3    clkb  sf3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3p   s3    clki  sf3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy3p   y3    s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy3n   y3    s3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Correction gate
* ----------------------------------------------------------------------------

* nxt1 = q0 and (q2 or not q3) = not (y0 or (s2 and y3)). Loading q0 alone
* into stage 1 leaves the eight unused states in a second cycle. This gate
* keeps the main cycle and drains every unused state into it.

xoan   nxt1  y0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobn   nxt1  s2    on1   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xocn   on1   y3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoap   op1   y0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xobp   nxt1  s2    op1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xocp   nxt1  y3    op1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
*  Output buffers
* ----------------------------------------------------------------------------

* 20 fF each
xo0p   ph0   y0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo0n   ph0   y0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1p   ph1   s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo1n   ph1   s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2p   ph2   s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo2n   ph2   s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo3p   ph3   s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo3n   ph3   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase detector input
* Three stages tapered as refbuf's output, so fb reaches the pfd with the
* same edge as clk_ref; a single inverter gave a 208 ps edge against 93 ps,
* which the pfd turned into about -28 ps of loop offset.
xofb1p fb1   s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofb1n fb1   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofb2p fb2   fb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xofb2n fb2   fb1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xofb3p fb    fb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xofb3n fb    fb2   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_clki clki vss 3f
cw_clkb clkb vss 3f
cw_fb1  fb1  vss 1f
cw_fb2  fb2  vss 1f

.ends div8
