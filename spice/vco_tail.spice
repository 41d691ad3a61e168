* ----------------------------------------------------------------------------
*  vco_tail.spice    tail mirror of the VCO with enable
* ----------------------------------------------------------------------------

.subckt vco_tail tail ib en vss

* gate switch and filter
* With no supply pin there is no inverter, so the mirror gate is passed from
* ib while en is high and bled to vss through 2 MOhm while en is low.
* The 200 gates hold about 8 pF, so the pole sits near 8 MHz at tt with the
* four diode units of amp_reg behind it. It is the amplitude loop's second
* pole and must stay well above that loop's 1 MHz unity-gain frequency.
xpass gf   en   ib  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15        $ about 0.4 kOhm, small beside xfr
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xfr   gf   gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.2         $ 3.6 kOhm sets the pole
xbleed gate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=270         $ 2 MOhm, under 1 % of the diodes' current
xfilt gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                 $ 1 pF beside the gates

* mirror
* 200 units against the four diode units in amp_reg. The drain sits near
* 0.4 V, below the diode's 0.8 V, so at the top of the loop's range the
* devices near triode and give about 1.75 times the base instead of 2.0.
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=200  $ 5.8 mA base tail at tt
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_gate gate vss 10f
cw_tail tail vss 20f

.ends vco_tail
