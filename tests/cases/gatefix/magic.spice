* Magic's own network of a gate net with two fingers, each between two buses
.subckt flat label0x label1x
+ label2x
X0 label1x a_10_20.t0 label2x label2x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 label2x a_10_20.t1 label1x label2x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 a_10_20.t2 label0x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 a_10_20.t0 a_10_20.n0 372.748
R1 a_10_20.t0 a_10_20.n1 372.748
R2 a_10_20.t1 a_10_20.n2 372.748
R3 a_10_20.t1 a_10_20.n3 404.401
R4 a_10_20.n0 a_10_20.n2 31.6542
R5 a_10_20.n1 a_10_20.n3 31.6542
R6 a_10_20.n2 a_10_20.n4 15.8274
R7 a_10_20.n3 a_10_20.n5 15.8274
R8 a_10_20.n4 a_10_20.t2 3.62225
R9 a_10_20.n5 a_10_20.t2 3.62225
R10 label2x label2x.t0 1.5
C0 a_10_20.n0 label2x 1e-15
.ends
