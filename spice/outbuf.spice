* ----------------------------------------------------------------------------
*  outbuf.spice    CML buffer for the 3.2 GHz output
* ----------------------------------------------------------------------------

.subckt outbuf inp inn outp outn ib vdd vss

* tail, 100 units of the ib_buf line for 2.5 mA
xtail tail ib  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=100
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* Low-threshold devices keep the tail above 0.2 V with the tank's DC at
* 0.58 VDD. Eight fingers of 2.5 um switch 2.5 mA fully with 0.3 V peak.
xinp  outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=8
+     ad=0.725 as=0.725 pd=5.58 ps=5.58
xinn  outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=8
+     ad=0.725 as=0.725 pd=5.58 ps=5.58

* loads, about 100 Ohm for 250 mV a side
xrp   vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrn   vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=0.6

* wire estimates
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_tail tail vss 3f

.ends outbuf
