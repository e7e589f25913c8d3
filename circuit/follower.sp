* vb3 follower
.subckt follower vb3 vb3buf iref vdd vss

* A unit's gates take their charge from the decoupling within a nanosecond or two, and the loop then
* refills it. An error amplifier drives the gate of a PMOS output device, which can source several
* times its idle current; a five-transistor follower sources at most its tail current, less than the
* 32 to 39 uA that a walk draws on average. The decoupling is the dominant pole.

* bias from the input diode of mirrors
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA, gm of the pair against the gate node's capacitance
xsink vb3buf iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA idle in the output device, which sets its gm
xrefsink gref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 uA, a quarter of the sink

* input pair and mirror
* xina takes the output, xinb vb3: a fall of vb3buf pulls the output device's gate down.
xina pd vb3buf tail vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; weak inversion for gm, area for offset
xinb gate vb3 tail vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; as xina
xpa pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; sets most of the offset; a larger mirror's pole costs phase margin
xpb gate pd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; as xpa

* output device
xpass vb3buf gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; small gate capacitance; about 100 uA with 0.35 V across it at ss, 85 C

* gate load
* xreplica sits near the output device's idle gate voltage, so xrgate carries little idle current
* and the pair stays balanced; a load pulls the gate below it by up to the tail current times xrgate.
xreplica gref gref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the output device's current density; its one narrower finger centres the offset over the corners
xrgate gate gref vss sky130_fd_pr__res_high_po_0p35 l=120 ; 120 kohm, gain of the first stage against the gate pole, phase margin above 60 degrees

* decoupling
* 14.5 pF: a unit's 0.3 pC dips it about 20 mV before the loop can answer
xcdec1 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec2 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec3 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec4 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec5 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec6 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcdec7 vb3buf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends follower
