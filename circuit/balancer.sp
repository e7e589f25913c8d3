* balancer
.subckt balancer d1 d2 outn outp tapn tapp vb3buf vdd vss
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7

* common-gate pair
* M3 and M4 are 60 um each of low-Vt device: a fixed part of 15 um and eight steered units (seven
* of 6 um, unit 7 of 3 um), each unit an output device and a twin with the
* same source that drains into the tap past R_D. Exactly one of a unit's pair is on, so the width
* at d1 and d2 is 60 um in every step; 60, 30 and 15 um at the output give high gain, -6 dB
* (units 0 to 4 steered) and -12 dB (all eight); design notes, "The gain step".
* Fingers of 1.5 um, contacted at one end, keep a group's gate resistance that of 3 um fingers
* contacted at both, and let the groups share their diffusion. Each device sits in the isolated
* p-well of its side, body on source.

* fixed part
xm3 outn g3 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=10
+ ad='int((10+1)/2)*1.5*0.29' as='int((10+2)/2)*1.5*0.29' pd='2*int((10+1)/2)*(1.5+0.29)' ps='2*int((10+2)/2)*(1.5+0.29)'
xm4 outp g4 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=10
+ ad='int((10+1)/2)*1.5*0.29' as='int((10+2)/2)*1.5*0.29' pd='2*int((10+1)/2)*(1.5+0.29)' ps='2*int((10+2)/2)*(1.5+0.29)'

* cross coupling
* Each gate has its own C_C from the opposite source, C_C3's 24.6 um2 for 3 um of device. C_C4 is
* 75% smaller in the fixed part and 20% smaller in the units' output devices: the fixed part is the
* only output device left at -12 dB, where the taps' common mode that half the primary's reactance
* puts on both outputs is largest beside the outputs' own swing, and its small C_C4 pulls the
* outputs back by about 0.7 dB there; the units' larger C_C4 keeps high gain where it was (design
* notes, "Centring each step"). The outn side's offset capacitor in load.sp is balanced at the
* same phase. A twin's C_C3 is half its output device's, since a twin carries signal only in the
* steps; the twins' C_C4 is 12% larger than their C_C3, not smaller, which holds the -12 dB step's
* phase imbalance on the rc extraction. The twins' L of 0.16 offsets the threshold drop that their
* larger drain voltage brings: on the rc extraction (signoff sim signoff/lna_rc.toml sparam, five corners) the supply
* current rose 3.9% in the -12 dB step at ff_hot at L 0.15 and 2.2% at 0.155; at 0.16 the -12 dB
* step at ff_cold is about -11.25 dB, and 0.165 took it to -11.14 dB, near its window's edge, in
* copies of the rc netlist.
xcc3 g3 d2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=32
xcc4 g4 d1 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=7.9

* gate feeds
* 20 kohm each: a unit's C_C is a tenth of C_C3, and the feed keeps the gate's RC near 2 ns,
* far below the band. The fixed part is fed from vb3buf directly, the units through their switches.
xrg3 vb3buf g3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4 vb3buf g4 vss sky130_fd_pr__res_high_po_0p35 l=19.13

* unit 0
xm3o0 outn g3o0 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o0 outp g4o0 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t0 tapn g3t0 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t0 tapp g4t0 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o0 g3o0 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o0 g4o0 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t0 g3t0 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t0 g4t0 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o0 so0 g3o0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o0 so0 g4o0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t0 st0 g3t0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t0 st0 g4t0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
* switches at the feeds' bias end: vb3buf while the line is low, vss while high
xspo0 so0 en_out_n0 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small: it charges about 0.2 pF
xsno0 so0 en_out_n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt0 st0 en_tap_n0 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt0 st0 en_tap_n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 1
xm3o1 outn g3o1 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o1 outp g4o1 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t1 tapn g3t1 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t1 tapp g4t1 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o1 g3o1 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o1 g4o1 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t1 g3t1 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t1 g4t1 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o1 so1 g3o1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o1 so1 g4o1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t1 st1 g3t1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t1 st1 g4t1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo1 so1 en_out_n1 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno1 so1 en_out_n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt1 st1 en_tap_n1 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt1 st1 en_tap_n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 2
xm3o2 outn g3o2 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o2 outp g4o2 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t2 tapn g3t2 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t2 tapp g4t2 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o2 g3o2 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o2 g4o2 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t2 g3t2 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t2 g4t2 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o2 so2 g3o2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o2 so2 g4o2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t2 st2 g3t2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t2 st2 g4t2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo2 so2 en_out_n2 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno2 so2 en_out_n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt2 st2 en_tap_n2 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt2 st2 en_tap_n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 3
xm3o3 outn g3o3 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o3 outp g4o3 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t3 tapn g3t3 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t3 tapp g4t3 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o3 g3o3 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o3 g4o3 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t3 g3t3 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t3 g4t3 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o3 so3 g3o3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o3 so3 g4o3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t3 st3 g3t3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t3 st3 g4t3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo3 so3 en_out_n3 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno3 so3 en_out_n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt3 st3 en_tap_n3 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt3 st3 en_tap_n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 4
xm3o4 outn g3o4 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o4 outp g4o4 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t4 tapn g3t4 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t4 tapp g4t4 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o4 g3o4 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o4 g4o4 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t4 g3t4 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t4 g4t4 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o4 so4 g3o4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o4 so4 g4o4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t4 st4 g3t4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t4 st4 g4t4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo4 so4 en_out_n4 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno4 so4 en_out_n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt4 st4 en_tap_n4 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt4 st4 en_tap_n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 5
xm3o5 outn g3o5 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o5 outp g4o5 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t5 tapn g3t5 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t5 tapp g4t5 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o5 g3o5 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o5 g4o5 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t5 g3t5 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t5 g4t5 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o5 so5 g3o5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o5 so5 g4o5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t5 st5 g3t5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t5 st5 g4t5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo5 so5 en_out_n5 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno5 so5 en_out_n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt5 st5 en_tap_n5 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt5 st5 en_tap_n5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 6
xm3o6 outn g3o6 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4o6 outp g4o6 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm3t6 tapn g3t6 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xm4t6 tapp g4t6 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=6 nf=4
+ ad='int((4+1)/2)*1.5*0.29' as='int((4+2)/2)*1.5*0.29' pd='2*int((4+1)/2)*(1.5+0.29)' ps='2*int((4+2)/2)*(1.5+0.29)'
xcc3o6 g3o6 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=32
xcc4o6 g4o6 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=25.45
xcc3t6 g3t6 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=13.4
xcc4t6 g4t6 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=15
xrg3o6 so6 g3o6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o6 so6 g4o6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t6 st6 g3t6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t6 st6 g4t6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo6 so6 en_out_n6 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno6 so6 en_out_n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt6 st6 en_tap_n6 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt6 st6 en_tap_n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 7
xm3o7 outn g3o7 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2
+ ad='int((2+1)/2)*1.5*0.29' as='int((2+2)/2)*1.5*0.29' pd='2*int((2+1)/2)*(1.5+0.29)' ps='2*int((2+2)/2)*(1.5+0.29)'
xm4o7 outp g4o7 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2
+ ad='int((2+1)/2)*1.5*0.29' as='int((2+2)/2)*1.5*0.29' pd='2*int((2+1)/2)*(1.5+0.29)' ps='2*int((2+2)/2)*(1.5+0.29)'
xm3t7 tapn g3t7 d1 d1 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=3 nf=2
+ ad='int((2+1)/2)*1.5*0.29' as='int((2+2)/2)*1.5*0.29' pd='2*int((2+1)/2)*(1.5+0.29)' ps='2*int((2+2)/2)*(1.5+0.29)'
xm4t7 tapp g4t7 d2 d2 sky130_fd_pr__nfet_01v8_lvt L=0.16 W=3 nf=2
+ ad='int((2+1)/2)*1.5*0.29' as='int((2+2)/2)*1.5*0.29' pd='2*int((2+1)/2)*(1.5+0.29)' ps='2*int((2+2)/2)*(1.5+0.29)'
xcc3o7 g3o7 d2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=16
xcc4o7 g4o7 d1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=12.725
xcc3t7 g3t7 d2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=6.7
xcc4t7 g4t7 d1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=7.5
xrg3o7 so7 g3o7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4o7 so7 g4o7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg3t7 st7 g3t7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xrg4t7 st7 g4t7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
xspo7 so7 en_out_n7 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno7 so7 en_out_n7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt7 st7 en_tap_n7 vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnt7 st7 en_tap_n7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends balancer
