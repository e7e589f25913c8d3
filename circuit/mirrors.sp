* branch mirrors
.subckt mirrors iref vb1 vb2 vb3 vdd vss

* input diode
xin iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 100 uA, same finger density as M1

* pmos bias
* The sink is cascoded because an L 0.15 device gains about 1% of current per 10 mV of drain voltage.
xsink sink iref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 50 uA, half the input diode
xsinkcascode pbias cascode sink sink sky130_fd_pr__nfet_01v8 L=1 W=48 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 ; holds the sink drain just below iref
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=480 nf=24 ad=69.6 as=75.4 pd=487 ps=527.5 ; Vdsat 0.10 to 0.16 V, low Vt for 1.62 V
* The start-up leg keeps the loop through the cascode bias out of its zero-current state.
xstart pbias iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.5 uA

* cascode bias
xpcascode cascode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; 17 uA, a third of the diode
xcascodediode cascode cascode level level sky130_fd_pr__nfet_01v8 L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; two thirds the density of the sink cascode
xlevel level level vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of one input finger

* vb1 and vb2 replica
xpreplica replica pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=450 nf=24 ad=65.3 as=70.7 pd=457 ps=495 ; 47 uA, width trimmed for 3.5 mA in M1 of 210 fingers
xcascode replica vb3 tail tail sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; M3 copy at its current density, so tail tracks d1
xreplica tail replica vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; M1 copy, 3 of its 210 fingers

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

* vb3 replica
xpstack stack pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=800 nf=24 ad=116 as=121 pd=810 ps=845 ; 83 uA, at least 0.3 V above Vdsat at 1.62 V
xstack stack stack foot foot sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; M3 copy at its current density, body on source as M3
* d1 settles about 15 mV above the foot because M3 runs at a higher Vds than its copy.
xrfoot foot vss vss sky130_fd_pr__res_high_po_1p41 l=19.3 ; 4.7 kohm, 0.39 V at 83 uA

* vb3 filter
xr3 stack vb3 vss sky130_fd_pr__res_high_po_1p41 l=20.5 ; 5 kohm
xc3a vb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc3b vb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 4 pF
.ends mirrors
