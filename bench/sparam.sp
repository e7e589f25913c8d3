frost-balun S-parameters
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn lna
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

.control
op
let idd_ma = -i(vdd)*1000
let vds_m4 = v(outp)-v(xlna.xcore.d2)
echo "idd_ma = $&idd_ma"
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
.endc
.end
