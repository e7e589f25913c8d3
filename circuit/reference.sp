* reference
.subckt reference vdd vss iref

* core mirror
xmpa ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 ; 8 uA, long and wide enough to leave xmnb headroom at 1.62 V
xmpb pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 ; equal to xmpa

* beta multiplier
* Both devices run in weak inversion, so iref follows kT/q over R_S and not the mobility.
xmna ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; weak inversion at 8 uA, long for matching and low DIBL
xmnb pgate ngate source vss sky130_fd_pr__nfet_01v8 L=8 W=800 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 ; K = 4, same fingers as xmna
xrs source vss vss sky130_fd_pr__res_high_po_1p41 l=26.16 ; R_S sets iref near 66 uA at tt

* output
xmpo iref pgate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=544 nf=34 ad=78.88 as=83.52 pd=553.9 ps=586.4 ; 8.5 times xmpb, 45 uA or more at ss_cold

* start-up
xmpu1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three in series keep the idle pull-up under 0.4 uA
xmpu2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmpu1
xmpu3 kick vss pull2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmpu1
xmsense kick ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; holds kick below 5 mV once ngate is up
xmsu pgate kick vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls pgate down while the core is off

.ends reference
