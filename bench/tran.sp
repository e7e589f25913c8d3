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
