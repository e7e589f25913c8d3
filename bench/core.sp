frost-balun drawn core with an ideal reference current
.include bench/fixture.sp

* solver
.options klu

* source, supply and core
* The reference is not drawn, so an ideal 66 uA stands for its output.
vemf emf 0 dc 0 ac 1
rsource emf pad 50
vdd vdd 0 {vdd}
iref vdd iref dc 66u
xcoils pad rfin fb vb1 tapn tapp vdd coils
xcore vdd 0 rfin fb vb1 tapp tapn outp outn iref
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna_core
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xmixer outp outn 0 mixer_load

.control
op
let core_idd_ma = -1000*i(vdd)
echo "core_idd_ma = $&core_idd_ma"
ac lin 1 4e9 4e9
let core_gain_db = db(mag(v(outp)-v(outn))/0.5)
echo "core_gain_db = $&core_gain_db"
.endc
.end
