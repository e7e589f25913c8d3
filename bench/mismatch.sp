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
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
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
