frost-balun phase imbalance at 4 GHz
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source
vemf emf 0 dc 0 ac 1
rsource emf pad 50

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn lna
xmixer outp outn 0 mixer_load

.control
op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"
ac lin 1 4e9 4e9
* signed departure from 180 degrees, positive when outp leads
let phase_imb_deg = 180/pi*cph(-v(outp)/v(outn))
let amp_imb_db = db(v(outp)/v(outn))
echo "phase_imb_deg = $&phase_imb_deg"
echo "amp_imb_db = $&amp_imb_db"
.endc
.end
