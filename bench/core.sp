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
xcore vdd 0 rfin fb vb1 tapp tapn outp outn iref lna_core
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
