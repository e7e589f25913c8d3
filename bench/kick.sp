frost-balun kick response
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* one LNA with its source at rest, coils and mixer load
.subckt stand vdd outp outn vb1 dvdd
rsource 0 pad 50
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xmixer outp outn 0 mixer_load
.ends stand

* step grid
* Its edges are breakpoints every 10 ps from just before the kicks to 1 ns after the supply dip,
* which holds every early peak but the slow bias loops'. Each breakpoint cuts the step tenfold,
* so a longer grid costs about 450 steps a nanosecond; the 1 ns step limit serves the rest.
vgrid grid 0 pulse(0 1 0.9n 10p 10p 10p 40p 55)
rgrid grid 0 1k

* window edges
* Breakpoints put a time step on 101 ns and 601 ns, where a decaying tail is largest.
vedge edge 0 pwl(0 0 101n 0 101.01n 1 601n 1 601.01n 0)
redge edge 0 1k

* the gain step's drivers, on their own supply
vdvdd dvdd 0 {vdd}

* unkicked copy
* Every response is taken against this copy, which sees the same time steps, so the bias
* settling that follows the operating point cancels.
vrest vdd_rest 0 {vdd}
xrest vdd_rest outp_rest outn_rest vb1_rest dvdd stand

* output kick
* 1 mA for 100 ps into outp disturbs both the differential and the common mode
vout vdd_out 0 {vdd}
xout vdd_out outp_out outn_out vb1_out dvdd stand
ikickout 0 outp_out pulse(0 1m 1n 10p 10p 100p 1)

* bias kick
* 1 mA for 100 ps into vb1 moves the gates of M1 and M2 by about 10 mV
vbias vdd_bias 0 {vdd}
xbias vdd_bias outp_bias outn_bias vb1_bias dvdd stand
ikickbias 0 vb1_bias pulse(0 1m 1n 10p 10p 100p 1)

* supply kick
* a 100 mV dip of 1 ns disturbs every bias loop at once
vsupply vdd_supply 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd-0.1} 2.05n {vdd-0.1} 2.1n {vdd})
xsupply vdd_supply outp_supply outn_supply vb1_supply dvdd stand

.control
op
let iref_ua = 1e6*@m.xrest.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"
save outp_rest outn_rest outp_out outn_out outp_bias outn_bias outp_supply outn_supply
save vrest#branch vout#branch vbias#branch vsupply#branch

* run past four time constants of the slowest bias loop, about 115 ns at ss_cold and ss_hot
option method=gear
tran 0.1n 701n 0 1n

* windows
* The earlier window holds the direct response and the peak of the slow bias loops, the
* later one starts 500 ns after the earlier one ends.
let early = (time ge 1n) * (time le 101n)
let late = (time ge 601n) * (time le 701n)
let dm_rest = v(outp_rest) - v(outn_rest)
let cm_rest = (v(outp_rest) + v(outn_rest))/2
let dm_rest = dm_rest - dm_rest[0]
let cm_rest = cm_rest - cm_rest[0]

* deviation of each kicked copy from the unkicked one
* Each copy's own start is taken off too, so mismatch samples, whose copies differ, compare alike.
let dm_out = v(outp_out) - v(outn_out)
let cm_out = (v(outp_out) + v(outn_out))/2
let dm_out = abs(dm_out - dm_out[0] - dm_rest)
let cm_out = abs(cm_out - cm_out[0] - cm_rest)
let dm_bias = v(outp_bias) - v(outn_bias)
let cm_bias = (v(outp_bias) + v(outn_bias))/2
let dm_bias = abs(dm_bias - dm_bias[0] - dm_rest)
let cm_bias = abs(cm_bias - cm_bias[0] - cm_rest)
let dm_supply = v(outp_supply) - v(outn_supply)
let cm_supply = (v(outp_supply) + v(outn_supply))/2
let dm_supply = abs(dm_supply - dm_supply[0] - dm_rest)
let cm_supply = abs(cm_supply - cm_supply[0] - cm_rest)

* later peak over earlier peak, the larger of the two modes for each kick
let ratio_out = max(vecmax(dm_out*late)/vecmax(dm_out*early), vecmax(cm_out*late)/vecmax(cm_out*early))
let ratio_bias = max(vecmax(dm_bias*late)/vecmax(dm_bias*early), vecmax(cm_bias*late)/vecmax(cm_bias*early))
let ratio_supply = max(vecmax(dm_supply*late)/vecmax(dm_supply*early), vecmax(cm_supply*late)/vecmax(cm_supply*early))
echo "ratio_out = $&ratio_out"
echo "ratio_bias = $&ratio_bias"
echo "ratio_supply = $&ratio_supply"

* least supply current of the four copies in the later window
meas tran idd_rest avg i(vrest) from=601n to=701n
meas tran idd_out avg i(vout) from=601n to=701n
meas tran idd_bias avg i(vbias) from=601n to=701n
meas tran idd_supply avg i(vsupply) from=601n to=701n
let idd_ma = 1000*min(min(-idd_rest, -idd_out), min(-idd_bias, -idd_supply))
echo "idd_ma = $&idd_ma"

* The ratio means nothing on a dead core, whose passive load alone decays the kick.
* A dead bias draws about 0.1 mA, the least live corner crossing 4.5 mA.
if idd_ma gt 2
  let decay_ratio = max(max(ratio_out, ratio_bias), ratio_supply)
  echo "decay_ratio = $&decay_ratio"
else
  echo "kick: core not biased, supply current $&idd_ma mA"
end
rusage time
.endc
.end
