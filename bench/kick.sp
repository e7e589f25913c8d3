frost-balun kick response
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* source at rest
vemf emf 0 dc 0
rsource emf pad 50

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn lna
xmixer outp outn 0 mixer_load

* kick
* 1 mA for 100 ps into outp at 1 ns, which disturbs both the differential and the common mode
ikick 0 outp pulse(0 1m 1n 10p 10p 100p 1)

.control
op
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"
save outp outn vdd#branch
tran 2p 12n 0 5p
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let dm = abs(differential - differential[0])
let cm = abs(common - common[0])
let early = (time ge 1n) * (time le 2n)
let late = (time ge 6n) * (time le 11n)
let dm_early = vecmax(dm*early)
let cm_early = vecmax(cm*early)
let dm_late = vecmax(dm*late)
let cm_late = vecmax(cm*late)
meas tran idd_mean avg i(vdd) from=6n to=11n
let idd_ma = -1000*idd_mean
let ratio_dm = dm_late/dm_early
let ratio_cm = cm_late/cm_early
echo "idd_ma = $&idd_ma"
echo "ratio_dm = $&ratio_dm"
echo "ratio_cm = $&ratio_cm"

* The ratio means nothing on a dead core, whose passive load alone decays the kick.
if idd_ma gt 5
  let decay_ratio = ratio_dm
  if ratio_cm gt ratio_dm
    let decay_ratio = ratio_cm
  end
  echo "decay_ratio = $&decay_ratio"
else
  echo "kick: core not biased, supply current $&idd_ma mA"
end
.endc
.end
