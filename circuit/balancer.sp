* balancer
.subckt balancer d1 d2 outn outp vb3 vdd vss

* common-gate pair
* Low-threshold devices in 3 um fingers: 60 um was chosen on the extracted core, where the drawn
* capacitance at d1 and d2 made the first 40 um cost 0.3 dB of noise figure at ss_hot; the phase
* imbalance grows with the width, and stays near 3 degrees at 60 um.
* Low Vt keeps vb3 well below vdd at ss_cold.
* Each body is its own source, in an isolated p-well in deep n-well, so no gmb term unbalances the pair.
xm3 outn g3 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=20
+ ad='int((20+1)/2)*3*0.29' as='int((20+2)/2)*3*0.29' pd='2*int((20+1)/2)*(3+0.29)' ps='2*int((20+2)/2)*(3+0.29)'
xm4 outp g4 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=20
+ ad='int((20+1)/2)*3*0.29' as='int((20+2)/2)*3*0.29' pd='2*int((20+1)/2)*(3+0.29)' ps='2*int((20+2)/2)*(3+0.29)'

* cross coupling
* C_C 1 pF, several times the gate capacitance of M3
xcc3 g3 d2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* C_C4 28% smaller than C_C3: a weaker drive of M4 takes back the amplitude imbalance that the
* outn-side offset capacitor (load.sp) adds, at the same phase
xcc4 g4 d1 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8

* gate feeds
* 5 kohm with 1 pF puts the bias corner near 30 MHz
xrg3 vb3 g3 vss sky130_fd_pr__res_high_po_0p35 l=4.06
xrg4 vb3 g4 vss sky130_fd_pr__res_high_po_0p35 l=4.06

.ends balancer
