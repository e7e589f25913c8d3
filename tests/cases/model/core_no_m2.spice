* hand-written: without M2, a small extracted lna_core in Magic's form, two fingers of each RF
* transistor (one drawn source first), one leg of each resistor, each MIM, wiring
.subckt lna_core vdd vss rfin fb vb1 tapp tapn outp outn iref
X0 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 vss g1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 outn xbalancer_g3 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X5 outp xbalancer_g4 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X6 xmirrors_tail xmirrors_replica vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X7 g1 rfin sky130_fd_pr__cap_mim_m3_1 l=54.62 w=54.62
X8 xstages_g2 d1 sky130_fd_pr__cap_mim_m3_1 l=28.13 w=28.13
X9 xbalancer_g3 d2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X10 xbalancer_g4 d1 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X11 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
X12 g1 fb vss sky130_fd_pr__res_high_po_5p73 l=0.51
X13 tapn outn vss sky130_fd_pr__res_high_po_5p73 l=6.5
X14 tapp outp vss sky130_fd_pr__res_high_po_5p73 l=6.5
X15 xstages_g2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=9.1
X16 vb3 xbalancer_g3 vss sky130_fd_pr__res_high_po_0p35 l=4.06
X17 vb3 xbalancer_g4 vss sky130_fd_pr__res_high_po_0p35 l=4.06
C0 d1 g1 1.25e-14
C1 g1 vss 5e-14
C2 vss g1 5e-15
C3 outn outp 2.5f
C4 xmirrors_stack vdd 1e-14
.ends lna_core
