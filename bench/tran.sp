frost-balun transient gain and power
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source
* -40 dBm available from 50 ohm is a 6.32 mV EMF amplitude
vemf emf 0 dc 0 sin(0 6.32m 4e9)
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
let vds_m4 = v(outp)-v(xlna.xcore.d2)
echo "vout_dc = $&v(outp)"
echo "vds_m4 = $&vds_m4"
save emf outp outn vdd vdd#branch
tran 1p 6n 0 1p
let pwr = -v(vdd)*i(vdd)*1000
meas tran power_mw avg pwr from=2n to=6n
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(emf) v(outp) v(outn)
.endc
.end
