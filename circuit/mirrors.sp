* branch mirrors
.subckt mirrors iref vb1 vb2 vb3 vdd vss

* input diode
xin iref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 66 uA, long for matching

* pmos biases
* xpdiode1 feeds the vb3 source and the cascode bias, and xpdiode2 the bulk of the replica current.
xsink1 sink1 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA, an eighth of xin
xsink2 pbias2 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 uA, long enough to need no cascode
xsinkcascode1 pbias1 cascode sink1 sink1 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the sink drain near iref
xpdiode1 pbias1 pbias1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; weak inversion, so the vb3 source keeps saturated at 0.2 V
xpdiode2 pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; strong inversion, so its mismatch moves the branch current little
* The start-up leg keeps the loop through the cascode bias out of its zero-current state.
xstart pbias1 iref startmid vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up leg, about 0.6 uA with xstartb
xstartb startmid iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; in series with xstart

* cascode bias
xpcascode cascode pbias1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; 4 uA, half of xpdiode1
xcascodediode cascode cascode level level sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; two thirds the density of the sink cascode
xlevel level level vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xin at its density

* vb1, vb2 and vb3 replica
* xpstack's current through xrshift sets vb3 above vb1, and both currents flow through the replica.
xpreplica replica pbias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=677.16 nf=57 ad=99.91 as=99.91 pd=705.9 ps=705.9 ; about 490 uA, trimmed for 3.5 mA in M1 at tt
xpstack stack pbias1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 ; 20 uA, 2.5 times xpdiode1
xrshift stack replica vss sky130_fd_pr__res_high_po_1p41 l=96 ; 23 kohm, vb3 about 0.46 V above vb1, so d1 sits near 0.4 V and the vb3 source keeps 0.2 V when hot at 1.62 V
xcascode replica vb3 tail tail sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 ; M3 copy in its 1.5 um fingers, 9 of its 60 um at its current density, so tail tracks d1
xreplica tail replica vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=55.8 nf=31 ad=8.352 as=8.352 pd=66.88 ps=66.88 ; M1 copy, 31 of its 210 low-Vt fingers of 1.8 um, large for matching

* vb1 filter
xr1 replica vb1 vss sky130_fd_pr__res_high_po_1p41 l=20.5 ; 5 kohm, 3 MHz corner
xc1a vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1b vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1c vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1d vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1e vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 10 pF in all, AC ground of the secondary

* vb2 filter
xr2 replica vb2 vss sky130_fd_pr__res_high_po_1p41 l=20.5 ; 5 kohm
xc2a vb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc2b vb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 4 pF

* vb3 filter
xr3 stack vb3 vss sky130_fd_pr__res_high_po_1p41 l=20.5 ; 5 kohm
xc3a vb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc3b vb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 4 pF
.ends mirrors
