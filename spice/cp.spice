* ----------------------------------------------------------------------------
*  cp.spice    current-steering charge pump with replica amplifier
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb out vicp ib en vdd vss

* ----------------------------------------------------------------------------
*  Enable
* ----------------------------------------------------------------------------

xeninp enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninn enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Reference, vicp across a resistor of R1's width
* ----------------------------------------------------------------------------

* pfet input pair, because vicp sits at 4/36 of VDD. Two ib units give
* a 10 uA tail, and long devices keep the offset small and raise rt.
xrbn   vbt   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbp   vbt   vbt   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5 l=1 m=2
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
xrt    rt    vbt   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5 l=1 m=2
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
xra    ra    vicp  rt    rt   sky130_fd_pr__pfet_01v8 w=4 l=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb    rg    rs    rt    rt   sky130_fd_pr__pfet_01v8 w=4 l=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit nfet loads, output near 0.9 V for m0's gate
xrla   ra    ra    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlb   rg    ra    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the reference loop
xrc    rg    vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 50 uA through 3.9 kOhm. m0 is wide for a low gate voltage, which
* leaves the pair 0.35 V of drain headroom at ss_hot (a 15 mV offset,
* 8% of Icp, with half this width).
xm0    vbp   rg    rs    vss  sky130_fd_pr__nfet_01v8 w=5 l=1 m=6
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
xrset  rs    vss   vss  sky130_fd_pr__res_high_po w=2 l=22.5

* ----------------------------------------------------------------------------
*  Mirrors, 8 x 50 uA
* ----------------------------------------------------------------------------

* pfet unit w=3 l=1 at 5 uA, long enough to hold the up current within
* 1% over the window
xpd    vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=1 m=10
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xpu    su    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=1 m=80
+      ad=0.87 as=0.87 pd=6.58 ps=6.58

* 50 uA here set the down current, and the replica amplifier adds or
* takes up to 40 uA against mismatch. The sink is long and wide, so it
* stays saturated at 0.25 VDD.
xpn    vbn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=1 m=10
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd    vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=2
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xnu    sd    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=16
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds vbp against the switches' kick
xcbp   vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
*  Steering switches
* ----------------------------------------------------------------------------

* widths for about 0.1 V at 400 uA, the pfet wider for its mobility
xsuo   sw    upb   su    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xsud   dum   up    su    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xsdo   sw    dn    sd    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xsdd   dum   dnb   sd    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output gate. The sources, the replica loop and the switches stay live
* while the pump is off, so nothing has to settle at enable. While off, sw
* is tied to dum instead, so every pulse ends in dum and the replica holds
* dum at the clamped output.
xgon   sw    en    out   vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xgop   sw    enb   out   vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xgdn   sw    enb   dum   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdp   sw    en    dum   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
*  Replica amplifier
* ----------------------------------------------------------------------------

* Between pulses both currents pass through dum, so holding dum at the
* output trims the down current until it matches the up current there.
* native input pair, because out spans 0.25 to 0.7 VDD. Two ib units
* keep the loop slow beside the reference period.
xat    at    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xaa    aa    out   at    vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xab    ab    dum   at    vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
+      ad=2.9 as=2.9 pd=20.58 ps=20.58

* Low-threshold loads keep the pair's drain headroom at V_hi. Both sides
* are mirrored four times into vbn with opposite signs, so the amplifier
* adds nothing at balance and the fixed 50 uA tracks the up current.
xala   aa    aa    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xalb   ab    ab    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xao    vbn   ab    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xaom   am    aa    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
xamd   am    am    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xams   vbn   am    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the replica loop, well below the vbn pole
xcdum  dum   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* wire estimates
cw_out out vss 10f
cw_sw  sw  vss 5f
cw_dum dum vss 5f
cw_su  su  vss 5f
cw_sd  sd  vss 5f

.ends cp
