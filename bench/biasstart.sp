frost-balun start-up of the whole bias
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source at rest
vemf emf 0 dc 0
rsource emf pad 50

* supply and LNA
* The operating point takes the dc value, the transient the 1 ms ramp from 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xmixer outp outn 0 mixer_load

* copy started in the dead state
* The ramp from 0 V starts the cascode-bias loop of the mirrors by itself, because its PMOS gates
* start at 0 V. This copy starts at the full supply from the loop's zero-current state instead,
* which only the start-up leg of the mirrors leaves.
vdddead vdddead 0 {vdd}
rdead 0 paddead 50
xcoilsdead paddead rfindead fbdead vb1dead tapndead tappdead vdddead coils
xdead vdddead 0 rfindead fbdead vb1dead tappdead tapndead outpdead outndead
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
xmixerdead outpdead outndead 0 mixer_load
.ic v(xdead.xcore.xmirrors_pbias1)={vdd} v(xdead.xcore.xmirrors_cascode)=0

.control
* operating point at the full supply
op
let idd_op_ma = -1000*i(vdd)
let vb1_op = v(vb1)
let vb3_op = v(xlna.xcore.vb3)
echo "idd_op_ma = $&idd_op_ma"
echo "vb1_op = $&vb1_op"
echo "vb3_op = $&vb3_op"
set idd_op = $&idd_op_ma
set vb1_op = $&vb1_op
set vb3_op = $&vb3_op

* ramp from 0 V, so every node starts at 0
save vdd vdd#branch vb1 xlna.xcore.vb3 xdead.xcore.vb3
tran 1u 1.1m 0 1u uic

* currents and bias voltages as the ramp reaches the full supply
meas tran idd_ramp find i(vdd) at=1m
meas tran idd_after find i(vdd) at=1.1m
meas tran vb1_ramp find v(vb1) at=1m
meas tran vb3_ramp find v(xlna.xcore.vb3) at=1m
let idd_ramp_ma = -1000*idd_ramp
let idd_after_ma = -1000*idd_after
let idd_ratio = idd_ramp_ma/$idd_op
let vb1_ratio = vb1_ramp/$vb1_op
let vb3_ratio = vb3_ramp/$vb3_op
echo "idd_ramp_ma = $&idd_ramp_ma"
echo "idd_after_ma = $&idd_after_ma"
echo "idd_ratio = $&idd_ratio"
echo "vb1_ratio = $&vb1_ratio"
echo "vb3_ratio = $&vb3_ratio"

* release the dead copy and let the start-up leg lift it
* Leakage alone lifts the loop within 200 us at the hot corners, but not at tt or the cold ones.
tran 0.1u 200u 0 0.1u
meas tran vb3_dead find v(xdead.xcore.vb3) at=200u
let restart_ratio = vb3_dead/$vb3_op
echo "restart_ratio = $&restart_ratio"
.endc
.end
