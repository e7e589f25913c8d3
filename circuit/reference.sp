* reference
.subckt reference vdd vss iref

* core mirror
xmpa ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 25 uA at 0.19 V vdsat, long for mirror output resistance
xmpb pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; equal to xmpa

* beta multiplier
xmna ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; moderate inversion, L 1 drifted less over temperature than L 2
xmnb pgate ngate source vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; K = 4, same 4 um fingers as xmna
xrs source vss vss sky130_fd_pr__res_high_po_1p41 l=12 ; 3.0 kohm sets gm of xmna near 1/R_S and iref near 100 uA at tt

* output
xmpo iref pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 ; four times xmpb for 100 uA, long for output resistance

* start-up
xmpu1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three in series keep the idle pull-up under 0.4 uA
xmpu2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmpu1
xmpu3 kick vss pull2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmpu1
xmsense kick ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds kick below 5 mV once ngate is up
xmsu pgate kick vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls pgate down while the core is off

.ends reference
