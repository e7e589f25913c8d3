frost-balun operating point
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source at rest
vemf emf 0 dc 0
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
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
let vds1 = v(xlna.xcore.d1)
let vds2 = v(xlna.xcore.d2)
* vb3 feeds only gates, through 5 kohm and its filter, so it equals the stack node at DC in both views
let vsd_vb3_source = v(vdd)-v(xlna.xcore.vb3)
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "vd1 = $&vds1"
echo "vd2 = $&vds2"
echo "vb1 = $&v(vb1)"
echo "vb3 = $&v(xlna.xcore.vb3)"
echo "vout = $&v(outp)"
echo "vsd_vb3_source = $&vsd_vb3_source"
* DC level of each pin
echo "v_rfin = $&v(rfin)"
echo "v_fb = $&v(fb)"
echo "v_vb1 = $&v(vb1)"
echo "v_tapp = $&v(tapp)"
echo "v_tapn = $&v(tapn)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
.endc
.end
