frost-balun two-tone intercept
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source
* two tones at 3.9 and 4.1 GHz; the level is set per run below
.param tone=11.25m
vtone1 emf mid dc 0 sin(0 {tone} 3.9e9)
vtone2 mid 0 dc 0 sin(0 {tone} 4.1e9)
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
save emf outp outn vdd#branch
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"

* -35 dBm per tone
tran 1p 15n 0 1p
wrdata iip3_lo.txt v(emf) v(outp) v(outn)

* -25 dBm per tone
alterparam tone=35.6m
reset
tran 1p 15n 0 1p
wrdata iip3_hi.txt v(emf) v(outp) v(outn)
.endc
.end
