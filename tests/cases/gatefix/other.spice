* lna_core, extracted by Magic
.subckt lna_core vdd vss rfin
X0 vdd g1__a_10_20t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 vss g1 vdd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 g1__a_10_20t2 rfin sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 g1__a_10_20t0 g1__a_10_20n0 372.748
Rw1 g1__a_10_20t0 g1__a_10_20n1 380.0
Rw2 g1 g1__a_10_20n2 372.748
Rw3 g1 g1__a_10_20n3 404.401
Rw4 g1__a_10_20n0 g1__a_10_20n2 31.6542
Rw5 g1__a_10_20n1 g1__a_10_20n3 31.6542
Rw6 g1__a_10_20n2 g1__a_10_20n4 15.8274
Rw7 g1__a_10_20n3 g1__a_10_20n5 15.8274
Rw8 g1__a_10_20n4 g1__a_10_20t2 3.62225
Rw9 g1__a_10_20n5 g1__a_10_20t2 3.62225
Rw10 vss vss__label2xt0 1.5
Cw0 g1__a_10_20n0 vss 1e-15
.ends lna_core
