* ----------------------------------------------------------------------------
*  div2_tspc.spice    TSPC divide-by-2 with output inverter
* ----------------------------------------------------------------------------

.subckt div2_tspc clk out vdd vss

* ----------------------------------------------------------------------------
*  Flip-flop, data from its own inverted output
* ----------------------------------------------------------------------------

* p-latch, transparent while clk is low
xp1   s1   qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2   a    clk  s1   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1   a    qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge and evaluate
xp3   b    clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2   b    a    s2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3   s2   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage, holds while clk is low
xp4   qb   b    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4   qb   b    s3   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5   s3   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
*  Output buffer into div8's clock
* ----------------------------------------------------------------------------

xop   out  qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xon   out  qb   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_out out vss 3f

.ends div2_tspc
