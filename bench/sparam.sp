frost-balun S-parameters
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
vdvdd dvdd 0 {vdd}
xsteering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd 0 steering
xmixer outp outn 0 mixer_load

* ports
* A port keeps its 50 ohm at DC, so ports 2 and 3 see the outputs through blocking
* capacitors; the post step removes them again.
.param cblock=10n
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
cblockp outp port2 {cblock}
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblockn outn port3 {cblock}
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50

* the step this run holds, read back by the control block
vstep stepvalue 0 {gain_step}

.control
op
let idd_ma = -i(vdd)*1000
let vds_m4 = v(outp)-v(xlna.xcore.d2)
echo "idd_ma = $&idd_ma"
set idd_step = $&idd_ma
let step_now = v(stepvalue)
set gain_step = $&step_now
echo "gain_step $gain_step" > step.txt
let iref_ua = 1e6*@m.xlna.xreference.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "iref_ua = $&iref_ua"
echo "vout_dc = $&v(outp)"
echo "vds_m4 = $&vds_m4"
sp lin 200 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
let cblock_f = @cblockp[capacitance]
echo "cblock $&cblock_f" > ports.txt

* high gain again in the same run, against which a step is measured
if $gain_step > 0.5
  alterparam gain_step=0
  reset
  op
  let idd_high_ma = -i(vdd)*1000
  let idd_ratio = $idd_step/idd_high_ma
  echo "idd_high_ma = $&idd_high_ma"
  echo "idd_ratio = $&idd_ratio"
  sp lin 200 0.1e9 20e9
  wrdata sparam_high.txt S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
end
.endc
.end
