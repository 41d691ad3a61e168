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
*  Bandgap core, 40 uA a branch
* ----------------------------------------------------------------------------

* Each branch runs 40 uA, so the poles at mir, at the taps and at e2 stay
* well above the amplifier's crossover with matched areas of 144 to 512 um2
* and the core settles inside the one-shot.

* mirror, driven through its diode
xmd   mir  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5           $ outside the matched set, so kept small
+     ad=6.96 as=6.96 pd=48.58 ps=48.58
xma   a    mir  vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3             $ 144 um2 for the branch ratio
+     ad=13.92 as=13.92 pd=96.58 ps=96.58
xmb   b    mir  vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3
+     ad=13.92 as=13.92 pd=96.58 ps=96.58

* pnp pair, 1 : 48, the unit in the middle of a 7 x 7 array
* VT ln 48 is 1.86 times VT ln 8, which divides the gain from every
* offset at the taps into vq by the same factor.
xq1   vss  vss  a   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2   vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=48

* PTAT resistor and split CTAT resistors, tapped at half of VBE
xr1   b    e2   vss sky130_fd_pr__res_high_po w=4 l=80                  $ 6.6 kOhm, sets the temperature slope
xr2a  a    ta   vss sky130_fd_pr__res_high_po w=4 l=190                 $ 15.5 kOhm, wide for the tap ratio
xr2b  ta   vss  vss sky130_fd_pr__res_high_po w=4 l=190
xr2c  b    tb   vss sky130_fd_pr__res_high_po w=4 l=190
xr2d  tb   vss  vss sky130_fd_pr__res_high_po w=4 l=190

* ----------------------------------------------------------------------------
*  Bandgap amplifier
* ----------------------------------------------------------------------------

* The inputs sit at half of VBE (0.43 V at ss, -40 C), so lvt pfets fit
* under 1.71 V with their tail. The tail is a copy of the core's own
* current, so the loads and the driver run at one current density at every
* supply and corner and the systematic offset stays put.
xat   as   mir  vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5           $ 40 uA, short for headroom at ss, -40 C
+     ad=6.96 as=6.96 pd=48.58 ps=48.58
xa1   am   ta   as  vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4         $ 512 um2, in weak inversion
+     ad=37.12 as=37.12 pd=256.58 ps=256.58
xa2   drv  tb   as  vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4
+     ad=37.12 as=37.12 pd=256.58 ps=256.58

* The loads' offset at the input goes as 1 over their length, so they are
* long, and wide enough that the pair keeps its drain room at ff, 125 C.
xa3   am   am   vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8
+     ad=13.92 as=13.92 pd=96.58 ps=96.58
xa4   drv  am   vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8
+     ad=13.92 as=13.92 pd=96.58 ps=96.58

* dominant pole, with a zero that lifts the phase near the 1 to 3 MHz crossover
xrcc  drv  ccz  vss sky130_fd_pr__res_high_po w=1 l=3                   $ 1.35 kOhm
xcc   ccz  vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45 m=6             $ 24 pF

* The amplifier drives the mirror's diode through an nfet, so its output
* sits near an nfet Vgs and not near VDD less a pfet Vsg.
xdrv  mir  drv  vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8 m=2      $ density of the load, 40 uA
+     ad=13.92 as=13.92 pd=96.58 ps=96.58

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
xkick drv  sub  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5            $ lifts the 24 pF in 0.2 to 0.5 us
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
*  Outputs of the core
* ----------------------------------------------------------------------------

* 0.8 V reference, twice the branch current into a third of the CTAT resistor
xm3   vbg  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3 m=2 mult=2   $ two units, each its own mismatch draw
+     ad=13.92 as=13.92 pd=96.58 ps=96.58
xr3   vbg  vss  vss sky130_fd_pr__res_high_po w=4 l=123                 $ 10.1 kOhm

* base current, one branch of the bandgap
* The mirror's gate is filtered at 80 kHz, so the core's noise stays off
* ibase, and the one-shot shorts the filter while the core starts. Every
* filter here keeps its time constant near 2 us, because ngspice falls back
* to a 10 us transient when source stepping fails (ff, -40 C, under
* mismatch) and keeps whatever a slower node holds at its end.
xrg   mir  mirf vss sky130_fd_pr__res_xhigh_po w=0.35 l=270             $ 2 MOhm
xcg   mirf vdd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                 $ 1 pF to vdd, so the gate follows the supply
xgbn  mir  pulse  mirf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbp  mir  pulseb mirf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4   ibase mirf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=3
+     ad=13.92 as=13.92 pd=96.58 ps=96.58

* ----------------------------------------------------------------------------
*  Filter and its bypass
* ----------------------------------------------------------------------------

xrf   vbg  vf   vss sky130_fd_pr__res_xhigh_po w=0.35 l=135             $ 1 MOhm
xcf   vf   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                  $ 1.8 pF, 88 kHz

* At 0.8 V and ss, -40 C, 1.71 V a plain transmission gate hardly conducts,
* and vf would still hold the core's start overshoot when the bypass ends.
xbyn  vbg  pulse  vf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbyp  vbg  pulseb vf vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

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
xl1   lm   fb   ls  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4          $ 80 um2 for offset and flicker
+     ad=5.8 as=5.8 pd=40.58 ps=40.58
xl2   gate vf   ls  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4
+     ad=5.8 as=5.8 pd=40.58 ps=40.58
xl3   lm   lm   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1
+     ad=11.6 as=11.6 pd=80.58 ps=80.58
xl4   gate lm   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1
+     ad=11.6 as=11.6 pd=80.58 ps=80.58

xpass vq   gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40      $ 0.11 V of dropout at 1.71 V
+     ad=2.9 as=2.9 pd=20.58 ps=20.58
xcm   gate cz   sky130_fd_pr__cap_mim_m3_1 w=45 l=45                 $ 4 pF Miller, splits the vq pole
xrz   cz   vq   vss sky130_fd_pr__res_high_po w=1 l=45                 $ 15 kOhm, zero near the crossover
xcq   vq   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33            $ 60 pF, 13 mV at 0.8 pC

* Feedback divider of like resistors. Its 160 uA keeps the pass device's gm
* up, so the output pole clears the crossover and vq recovers from a bit
* step within 100 ns.
xfa   vq   fb   vss sky130_fd_pr__res_high_po w=2 l=28                 $ 4.75 kOhm
xfb   fb   vss  vss sky130_fd_pr__res_high_po w=2 l=28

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
xofb  mirf en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1           $ long, so its leakage stays off ibase
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofq  vq   enb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15            $ empties the 60 pF
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_mir mir vss 5f
cw_vf  vf  vss 5f

.ends qref
