* ----------------------------------------------------------------------------
*  refbuf.spice    Schmitt trigger input buffer for the reference
* ----------------------------------------------------------------------------

.subckt refbuf in out vdd vss

* ----------------------------------------------------------------------------
*  Schmitt trigger
* ----------------------------------------------------------------------------

* input stacks
xn1   x    in   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2   y    in   x    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1   z    in   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   y    in   z    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback, sized for about 0.45 V of hysteresis
xn3   vdd  y    x    vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+     ad=0.174 as=0.174 pd=1.78 ps=1.78
xp3   vss  y    z    vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
+     ad=0.348 as=0.348 pd=2.98 ps=2.98

* ----------------------------------------------------------------------------
*  Output inverters
* ----------------------------------------------------------------------------

xi1p  y1   y    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n  y1   y    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p  y2   y1   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n  y2   y1   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfd ref, clk_ref pin and wire
xi3p  out  y2   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n  out  y2   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_out out vss 3f

.ends refbuf
