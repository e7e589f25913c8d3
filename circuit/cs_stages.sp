* cs_stages
.subckt cs_stages rfin g1 d1 d2 vb2 vss

* input coupling
* C_in 2.0 pF, series resonance with L_g inside the band
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* first stage M1
* 3.5 mA at gm/ID near 14 gives gm1 of about 50 mS; 2 um fingers keep the gate resistance small
xm1 d1 g1m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=440 nf=220
+ ad='int((220+1)/2)*2*0.29' as='int((220+2)/2)*2*0.29' pd='2*int((220+1)/2)*(2+0.29)' ps='2*int((220+2)/2)*(2+0.29)'

* interstage
* C_B 0.8 pF against about 0.3 pF at the gate of M2
xcb d1 g2 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
* R_B2 10 kohm, far above the reactance of C_B in band
xrb2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=9.1

* second stage M2
* equal to M1, so one replica biases both branches at the same current
xm2 d2 g2m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=440 nf=220
+ ad='int((220+1)/2)*2*0.29' as='int((220+2)/2)*2*0.29' pd='2*int((220+1)/2)*(2+0.29)' ps='2*int((220+2)/2)*(2+0.29)'

* estimated parasitics
* Gate resistance: 48 ohm/sq poly, 2 um fingers contacted at both ends, plus the input route.
rgate1 g1 g1m 0.6
rgate2 g2 g2m 0.4
cwire_g1 g1 vss 20f
cwire_d1 d1 vss 15f
cwire_d2 d2 vss 15f
.ends cs_stages
