* ----------------------------------------------------------------------------
*  cml2cmos.spice    AC-coupled inverters from CML to CMOS levels
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out vdd vss

* ----------------------------------------------------------------------------
*  Coupling and biased first stage
* ----------------------------------------------------------------------------

* 8 x 8 um MIM, about 130 fF against 10 fF of gate, passes 90 % of the swing
xcp   ap   inp  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn   an   inn  sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* The first inverter of each path is biased through 75 kOhm from the path's
* third stage. That loop holds the third stage's mean at the first stage's
* input mean, which keeps the duty cycle near 50 % over process and
* temperature whatever the CML common mode. Without an input the loop is a
* three-stage ring and can oscillate, which is harmless with no clock to pass.
xfp   ap   dp   vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xfn   an   dn   vss sky130_fd_pr__res_xhigh_po w=0.35 l=10

xa1p  bp   ap   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+     ad=0.435 as=0.435 pd=3.58 ps=3.58
xa1n  bp   ap   vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+     ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xb1p  bn   an   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+     ad=0.435 as=0.435 pd=3.58 ps=3.58
xb1n  bn   an   vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+     ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ----------------------------------------------------------------------------
*  Second stage and cross-coupled pair
* ----------------------------------------------------------------------------

xa2p  cp   bp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2n  cp   bp   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p  cn   bn   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n  cn   bn   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pair that pulls the two paths into antiphase
xxap  cn   cp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxan  cn   cp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbp  cp   cn   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxbn  cp   cn   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
*  Output driver
* ----------------------------------------------------------------------------

xa3p  dp   cp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3n  dp   cp   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* third stage of the other path, which biases its first stage
xb3p  dn   cn   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3n  dn   cn   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 200 fF of pin and divider load
* The pfet is 2.25 times the nfet rather than 2, which centres the duty
* cycle at the pin.
xa4p  out  dp   vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m=3
+     ad=1.305 as=1.305 pd=9.58 ps=9.58
xa4n  out  dp   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_dp  dp  vss 2f
cw_out out vss 5f

.ends cml2cmos
