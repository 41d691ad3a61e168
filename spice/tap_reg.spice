* ----------------------------------------------------------------------------
*  tap_reg.spice    centre-tap regulator with native follower
* ----------------------------------------------------------------------------

.subckt tap_reg vdd vss ib vq vtap

* ----------------------------------------------------------------------------
*  Bias line filter
* ----------------------------------------------------------------------------

* ib_reg also feeds the clamp buffer, whose edges kick the line through its
* gates, so every gate here hangs on a filtered copy of it.
xrf  ib   ibf  vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.5        $ 100 kOhm, no DC current
xcf  ibf  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32                 $ 2 pF, 0.2 us

* ----------------------------------------------------------------------------
*  Reference, 2/3 of vq
* ----------------------------------------------------------------------------

* three like segments, 12.5 uA from vq
xrt  vq   vref vss sky130_fd_pr__res_high_po w=1 l=130                $ 43 kOhm
xrm  vref vr1  vss sky130_fd_pr__res_high_po w=1 l=130
xrb  vr1  vss  vss sky130_fd_pr__res_high_po w=1 l=130
xcr  vref vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ 1.8 pF, 2.7 MHz filter

* ----------------------------------------------------------------------------
*  Error amplifier
* ----------------------------------------------------------------------------

xet  es   ibf  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2         $ 10 uA tail
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1  em   vref es  vss sky130_fd_pr__nfet_01v8 w=4 l=1
+    ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2  vgt  vtap es  vss sky130_fd_pr__nfet_01v8 w=4 l=1
+    ad=1.16 as=1.16 pd=8.58 ps=8.58
xe3  em   em   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2             $ low overdrive for output headroom
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xe4  vgt  em   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc  vgt  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                 $ 3.2 pF dominant pole, quiet follower gate

* ----------------------------------------------------------------------------
*  Follower and tap
* ----------------------------------------------------------------------------

* m=48 carries the tail's ceiling of 9 mA with the gate at most
* VDD - 0.25 V at ss, 1.71 V and either temperature
xf   vdd  vgt  vtap vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=48
+    ad=2.9 as=2.9 pd=20.58 ps=20.58
xbl  vtap ibf  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4         $ 20 uA keeps the follower on unloaded
+    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd  vtap vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45                 $ 4 pF against the 6.4 GHz ripple

cw_vgt  vgt  vss 5f
cw_vtap vtap vss 20f

.ends tap_reg
