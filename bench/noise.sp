frost-balun noise figure
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* source
* The source resistor is noiseless, so F = 1 + inoise^2 / (4 k 290 K 50 ohm).
vemf emf 0 dc 0 ac 1
rsource emf pad 50 noisy=0

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xmixer outp outn 0 mixer_load

.control
* the operating point with KLU, which finds it in a quarter of the time on the rc extraction; the
* noise analyses with the default solver, since KLU breaks .noise, from that point
option klu
op
option sparse
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"

* sweep the band
noise v(outp,outn) vemf lin 21 3e9 5e9
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(factor)
let nf_max_db = vecmax(nf_db)
let nf_4g_db = nf_db[10]
let nf_5g_db = nf_db[20]
echo "nf_max_db = $&nf_max_db"
echo "nf_4g_db = $&nf_4g_db"
echo "nf_5g_db = $&nf_5g_db"
set wr_singlescale
set wr_vecnames
wrdata nf.txt nf_db

* list each element at 5 GHz
noise v(outp,outn) vemf lin 1 5e9 5e9 1
setplot noise3
let refnoise = 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2
echo "noise reference $&refnoise" > noise_5g.txt
print all >> noise_5g.txt
.endc
.end
