* three subcircuits, fingers of the middle one to be folded
.subckt other a b
X0 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt core p n vss
X0 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.15
X1 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X3 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X4 n p vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X5 p vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=2
X6 p vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=2
C0 p vss 1.5e-15
C1 p vss 1.5e-15
.ends
.subckt last x
X0 x x sky130_fd_pr__res_high_po w=0.5 l=10
.ends
.subckt mirrored p n vss
X0 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X1 vss n p vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X2 vss n p vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X3 vss p n vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
.ends
