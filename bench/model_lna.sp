frost-balun model bench: the whole LNA
* Run by 'python3 -m frost_balun.modelbench' in signoff's run folder, which holds
* signoff's header.spice (models, corner, temperature, vdd, and gain_step on a row run at
* a step) and cells.spice (the extracted lna_core and the schematic blocks), beside a copy
* of bench/fixture.sp and step.sp, which the bench writes.
.include header.spice
.include cells.spice
.include fixture.sp
* the fixture's own gain_step would override the header's: step.sp sets it again
.include step.sp

* source: the EMF behind 50 ohm, noiseless, so F = 1 + inoise^2 / (4 k 290 K 50 ohm)
vemf emf 0 dc 0 ac 1
rsource emf pad 50 noisy=0

* supply, coils, LNA and mixer load as in the sparam and noise benches
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xcore vdd 0 rfin fb vb1 tapp tapn outp outn iref
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna_core
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xreference vdd 0 iref reference
xmixer outp outn 0 mixer_load

* the step this run holds, read back by the control block
vstep stepvalue 0 {gain_step}

.control
set num_threads=1
op
* the operating point that the block deck holds its ports at, as .param lines
echo ".param vg1=$&v(xcore.g1)" > bias.sp
echo ".param vd1=$&v(xcore.d1)" >> bias.sp
echo ".param vd2=$&v(xcore.d2)" >> bias.sp
echo ".param vvb1=$&v(vb1)" >> bias.sp
echo ".param vvb2=$&v(xcore.vb2)" >> bias.sp
echo ".param vvb3=$&v(xcore.vb3)" >> bias.sp
echo ".param vvb3buf=$&v(xcore.vb3buf)" >> bias.sp
echo ".param voutn=$&v(outn)" >> bias.sp
echo ".param voutp=$&v(outp)" >> bias.sp
echo ".param vtapn=$&v(tapn)" >> bias.sp
echo ".param vtapp=$&v(tapp)" >> bias.sp
echo ".param vfb=$&v(fb)" >> bias.sp
echo ".param vreplica=$&v(xcore.xmirrors_replica)" >> bias.sp
echo ".param vtail=$&v(xcore.xmirrors_tail)" >> bias.sp
echo ".param vg3=$&v(xcore.xbalancer_g3)" >> bias.sp
echo ".param vg4=$&v(xcore.xbalancer_g4)" >> bias.sp
* each unit's gates, output device (o) and twin (t) of M3 and M4, and its switch nodes
foreach unit 0 1 2 3 4 5 6 7
  foreach kind o t
    foreach side 3 4
      let gate = v(xcore.xbalancer_g$side$kind$unit)
      echo ".param vg$side$kind$unit=$&gate" >> bias.sp
    end
    let switch = v(xcore.xbalancer_s$kind$unit)
    echo ".param vs$kind$unit=$&switch" >> bias.sp
  end
end
let step_now = v(stepvalue)
echo "gain_step $&step_now" > step.txt
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"

* the transistors' differential gain over half the EMF, 3 to 5 GHz
ac lin 9 3e9 5e9
let gain = 2*(v(outp)-v(outn))/v(emf)
set wr_singlescale
set wr_vecnames
wrdata lna_gain.txt real(gain) imag(gain)

* the transistors' noise figure, 3 to 5 GHz
noise v(outp,outn) vemf lin 9 3e9 5e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata lna_nf.txt nf_db
.endc
.end
