* handover_blocks.spice    subcircuits for the handover node reader

.subckt divider top bottom vdd vss
xr1  top   mid   vss  sky130_fd_pr__res_high_po w=1 l=10   $ upper half
xr2  mid   tap   vss  sky130_fd_pr__res_high_po
+    w=1 l=10
c1   tap   bottom 1f  ; wire
xm1  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1
.ends divider

.subckt ideal a b
e1 a b a 0 2
.ends ideal

.subckt nested a b
x1 a b inner
.ends nested
