* ----------------------------------------------------------------------------
*  qref.spice    bandgap, quiet rail and V/R base current
* ----------------------------------------------------------------------------

.subckt qref vdd vss en ib vq ibase

* ----------------------------------------------------------------------------
*  Enable
* ----------------------------------------------------------------------------

xinvp enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15        $ minimum inverter
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Bandgap core, 10 uA a branch
* ----------------------------------------------------------------------------

* mirror, driven through its diode
xmd   mir  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2              $ long for matching and output resistance
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xma   a    mir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb   b    mir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

* pnp pair, 1 : 8
xq1   vss  vss  a   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor and split CTAT resistors, tapped at half of VBE
xr1   b    e2   vss sky130_fd_pr__res_high_po w=1 l=40                  $ VT ln 8 across it
xr2a  a    ta   vss sky130_fd_pr__res_high_po w=1 l=190                 $ 62 kOhm, wide for matching
xr2b  ta   vss  vss sky130_fd_pr__res_high_po w=1 l=190
xr2c  b    tb   vss sky130_fd_pr__res_high_po w=1 l=190
xr2d  tb   vss  vss sky130_fd_pr__res_high_po w=1 l=190

* ----------------------------------------------------------------------------
*  Bandgap amplifier
* ----------------------------------------------------------------------------

* The inputs sit at half of VBE (0.42 V at ss, -40 C), so lvt pfets fit
* under 1.71 V with their tail. The tail is a copy of the core's own
* current, so the loads and the driver run at one current density at every
* supply and corner and the systematic offset stays put.
xat   as   mir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2              $ 10 uA tail
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1   am   ta   as  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2         $ large for offset and flicker
+     ad=5.8 as=5.8 pd=40.58 ps=40.58
xa2   drv  tb   as  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
+     ad=5.8 as=5.8 pd=40.58 ps=40.58
xa3   am   am   vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4         $ lvt leaves the pair drain room at ff, 125 C
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4   drv  am   vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc   drv  vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45                 $ 4 pF, damps the start as well

* The amplifier drives the mirror's diode through an nfet, so its output
* sits near an nfet Vgs and not near VDD less a pfet Vsg.
xdrv  mir  drv  vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2          $ density of the load, 10 uA
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up: while vbg is under an lvt threshold the weak pull-up holds su
* high and the kick lifts the driver's gate. Below the diodes' turn-on both
* sides are plain resistors and the amplifier sees no difference, so the
* kick must carry the core past that region (vbg 0.3 V).
xsup  su   enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8            $ weak pull-up
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn  su   vbg  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1           $ trips at vbg of 0.3 to 0.5 V
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsip  sub  su   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsin  sub  su   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick drv  sub  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1            $ off once vbg trips
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Outputs of the core
* ----------------------------------------------------------------------------

* 0.8 V reference, 2/3 of the CTAT resistor
xm3   vbg  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xr3   vbg  vss  vss sky130_fd_pr__res_high_po w=1 l=249.4               $ 80 kOhm

* base current, four branches of the bandgap over the CTAT resistor
xm4   ibase mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
*  Filter and its bypass
* ----------------------------------------------------------------------------

xrf   vbg  vf   vss sky130_fd_pr__res_xhigh_po w=0.35 l=135             $ 1 MOhm
xcf   vf   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                  $ 1.8 pF, 88 kHz
xbyn  vbg  pulse  vf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp  vbg  pulseb vf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* one-shot of about 1 us from en; the reset nfet empties the delay at once
* when en falls, so a short low pulse re-arms it
xrd   en   dly  vss sky130_fd_pr__res_xhigh_po w=0.35 l=135             $ 1 MOhm
xcd   dly  vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=27                  $ 1.45 pF, ln 2 RC near 1 us
xrst  dly  enb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip  dlyb dly  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdin  dlyb dly  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1  pulseb en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp2  pulseb dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn1  pulseb en   nx  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn2  nx   dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpp   pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn   pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Rail amplifier and pass device, vq = 2 vf
* ----------------------------------------------------------------------------

* lvt nfet pair at 0.8 V, and a pfet load, so the pass gate follows VDD
xlt   ls   ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4          $ 20 uA tail, for slew at start
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1   lm   fb   ls  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2          $ large for offset and flicker
+     ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2   gate vf   ls  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
+     ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3   lm   lm   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1
+     ad=11.6 as=11.6 pd=80.58 ps=80.58
xl4   gate lm   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1
+     ad=11.6 as=11.6 pd=80.58 ps=80.58

xpass vq   gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40      $ 0.11 V of dropout at 1.71 V
+     ad=2.9 as=2.9 pd=20.58 ps=20.58
xcm   gate cz   sky130_fd_pr__cap_mim_m3_1 w=45 l=45                 $ 4 pF Miller, splits the vq pole
xrz   cz   vq   vss sky130_fd_pr__res_high_po w=1 l=52                 $ 17 kOhm, zero near the crossover
xcq   vq   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33            $ 60 pF, 13 mV at 0.8 pC

* Feedback divider of like resistors. Its 160 uA keeps the pass device's gm
* up, so the output pole clears the crossover and vq recovers from a bit
* step within 100 ns.
xfa   vq   fb   vss sky130_fd_pr__res_high_po w=1 l=14                 $ 4.9 kOhm
xfb   fb   vss  vss sky130_fd_pr__res_high_po w=1 l=14

* ----------------------------------------------------------------------------
*  Off state
* ----------------------------------------------------------------------------

xofm  mir  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15        $ minimum switches
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofg  gate en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs  su   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofd  drv  enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofq  vq   enb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15            $ empties the 60 pF
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_mir mir vss 5f
cw_vf  vf  vss 5f

.ends qref
