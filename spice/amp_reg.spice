* ----------------------------------------------------------------------------
*  amp_reg.spice    amplitude loop of the VCO tank
* ----------------------------------------------------------------------------

.subckt amp_reg p n vtap vq ibase itail en vdd vss

* ----------------------------------------------------------------------------
*  Base line and enable
* ----------------------------------------------------------------------------

* 11 units share the 40 uA of ibase, so one unit is 3.64 uA. Every sink
* below is a whole number of these units.
xib   ibase ibase vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=11      $ 3.64 uA a unit
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb   ibase vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                $ 0.8 pF, quiets the sinks

xenp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Reference string on vq
* ----------------------------------------------------------------------------

* Eight equal sections from vq (1.60 V): the steering reference at 1.00 V
* and the V/R tap at 0.60 V, which is also the start floor of vint.
xs1   vq    s7    vss  sky130_fd_pr__res_high_po w=0.35 l=25        $ 25 kOhm a section, 8 uA
xs2   s7    s6    vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs3   s6    vsref vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs4   vsref vr    vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs5   vr    vfl   vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs6   vfl   s2    vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs7   s2    s1    vss  sky130_fd_pr__res_high_po w=0.35 l=25
xs8   s1    vss   vss  sky130_fd_pr__res_high_po w=0.35 l=25
xcr   vfl   vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                 $ 1.25 pF, 40 kHz with the string
xcs   vsref vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
*  V/R current, vfl across r1
* ----------------------------------------------------------------------------

xbt   bt    ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xba   bm    vfl   bt    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb   bo    vs    bt    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm   bm    bm    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo   bo    bm    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc   bo    vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                 $ 0.45 pF, loop compensation

xvr   pr    bo    vs    vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
* r1 and r2 are the same resistor at the same width and at least 20 um long,
* so their ratio holds over corners and temperature.
xr1   vs    vss   vss  sky130_fd_pr__res_high_po w=0.35 l=75        $ 75 kOhm, 8 uA
xpr   pr    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
*  Peak detector and replica
* ----------------------------------------------------------------------------

* Each follower runs at one unit, as does the replica, so all three share a
* current density. The followers load each tank node by about 4 fF.
xdp   vdd   p     det   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn   vdd   n     det   vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xds   det   ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xdh   det   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF hold, 6 mV droop a half cycle

* The replica's gate sits r2 x I(r1) above vtap. At balance its source then
* meets the detector's node, so both see the same body bias.
xps   g     pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2   g     vtap  vss  sky130_fd_pr__res_high_po w=0.35 l=37.8        $ trimmed for 0.40 V peak
xrp   vdd   g     rs    vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
xrs   rs    ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh   rs    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
*  Integrating amplifier
* ----------------------------------------------------------------------------

xat   at    ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2     $ 7.3 uA
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xaa   am    rs    at    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1    $ lvt for tail headroom at ss, -40 C
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xab   vint  det   at    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xam   am    am    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xao   vint  am    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xci   vint  vss  sky130_fd_pr__cap_mim_m3_1 w=55 l=55                 $ 6 pF, dominant pole

* Held at the floor while en is low, so a start begins at the least tail
* current and the loop approaches its balance from below.
xvf   vint  enb   vfl   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Steered tail line
* ----------------------------------------------------------------------------

* The line into itail is 3 units fixed plus 0 to 17 units steered by vint,
* 0.3 to 2.0 times the 10-unit base line. One diode unit at itail against
* the 168 of vco_tail sets the base tail at 168 x 36.4 uA, 6.1 mA, less
* about 5 % at the tail's low drain.
xfx   pd    ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=3
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xst   cs    ibase vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=17
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa   pd    vint  cs    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb   vdd   vsref cs    vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

xpd   pd    pd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=4
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo   itail pd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=3    $ 3 of 4, sets the base tail
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff  pd    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ line off while en is low
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

xdi   itail itail vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5      $ one unit of the tail mirror
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_det  det   vss 5f
cw_vint vint  vss 5f
cw_tl   itail vss 10f

.ends amp_reg
