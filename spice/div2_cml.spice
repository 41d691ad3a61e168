* ----------------------------------------------------------------------------
*  div2_cml.spice    CML master-slave divide-by-2 on the tank
* ----------------------------------------------------------------------------

.subckt div2_cml inp inn outp outn ib vdd vss

* ----------------------------------------------------------------------------
*  Master latch, tracks while inp is high
* ----------------------------------------------------------------------------

* tail, 50 units of the ib_cml line
xmt   mtail ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=50
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock pair
* Six fingers keep the tail above 0.2 V with the tank's DC at 0.58 VDD while
* adding under 20 fF to each tank node.
xmck  mtrack inp  mtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl  mhold  inn  mtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* track pair, fed inverted from the slave for the toggle
xmd1  mn    outn  mtrack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2  mp    outp  mtrack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold pair
* Wider than the track pair so that a held state regenerates within one
* 3.45 GHz half cycle.
xml1  mn    mp    mhold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2  mp    mn    mhold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, about 400 Ohm for 0.5 V a side
xmrp  vdd   mp    vss   sky130_fd_pr__res_high_po w=1.41 l=0.55
xmrn  vdd   mn    vss   sky130_fd_pr__res_high_po w=1.41 l=0.55

* ----------------------------------------------------------------------------
*  Slave latch, tracks while inn is high
* ----------------------------------------------------------------------------

xst   stail ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=50
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

xsck  strack inn  stail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xscl  shold  inp  stail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

xsd1  outn  mp    strack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2  outp  mn    strack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

xsl1  outn  outp  shold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2  outp  outn  shold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

xsrp  vdd   outp  vss   sky130_fd_pr__res_high_po w=1.41 l=0.55
xsrn  vdd   outn  vss   sky130_fd_pr__res_high_po w=1.41 l=0.55

* ----------------------------------------------------------------------------
*  Wire estimates
* ----------------------------------------------------------------------------

cw_mp   mp    vss 3f
cw_mn   mn    vss 3f
cw_outp outp  vss 4f
cw_outn outn  vss 4f
cw_mt   mtail vss 2f
cw_st   stail vss 2f

.ends div2_cml
