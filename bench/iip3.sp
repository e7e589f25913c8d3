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
xlna vdd 0 rfin fb vb1 tapp tapn outp outn lna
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
