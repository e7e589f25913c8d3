* cs_stages
.subckt cs_stages rfin g1 d1 d2 vb2 vss

* input coupling
* C_in 6 pF, which lowers the input resonance toward the band and cuts M1's share of the noise
* Bottom plate (second pin) on rfin, where its substrate capacitance costs less than at the gate.
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62

* first stage M1
* 3.5 mA at gm/ID near 16 in 210 fingers, short ones to keep the gate resistance small
* 1.8 um fingers: on the extraction, less gate and drain capacitance brings the noise figure
* at 5 GHz down to that at 3 GHz; the replica's fingers follow
* Low-Vt: at the same current the kit's low-Vt model gives 0.3 dB less noise figure at ss_hot
* and less phase imbalance, for 1.6 times the threshold mismatch (design notes, "Low-Vt M1 and M2")
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=378 nf=210
+ ad='int((210+1)/2)*1.8*0.29' as='int((210+2)/2)*1.8*0.29' pd='2*int((210+1)/2)*(1.8+0.29)' ps='2*int((210+2)/2)*(1.8+0.29)'

* interstage
* C_B 3.2 pF against about 0.35 pF at the gate of M2, so M2's noise leaks less through d1: with the
* gain step's capacitance at d1 the noise figure peaks at 5 GHz, where twice the area took 0.09 dB
* off it at ss_hot on the rc extraction (design notes, "What high gain pays for the step")
* Bottom plate (second pin) on d1, where its substrate capacitance meets the low impedance of M3's source.
xcb g2 d1 sky130_fd_pr__cap_mim_m3_1 w=56.26 l=28.13
* R_B2 10 kohm, far above the reactance of C_B in band
xrb2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=9.1

* second stage M2
* equal to M1, so one replica biases both branches at the same current
xm2 d2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=378 nf=210
+ ad='int((210+1)/2)*1.8*0.29' as='int((210+2)/2)*1.8*0.29' pd='2*int((210+1)/2)*(1.8+0.29)' ps='2*int((210+2)/2)*(1.8+0.29)'

.ends cs_stages
