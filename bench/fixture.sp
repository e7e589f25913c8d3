* bench fixture

* coils
* Fixed once from the input-match derivation in the design notes; the model reads these lines.
.param lg=1.73n l1=1.55n l2=7n kcoil=0.574
.param qcoil=10 fqcoil=4e9

* L_g, primary halves and secondary, each with its series loss for Q = 10 at 4 GHz
* Each primary half couples to L2 by k/sqrt(2), so a common-mode current couples nothing.
.subckt coils pad rfin fb vb1 tapn tapp vdd
lg pad lgloss {lg}
rlg lgloss rfin {6.283185*fqcoil*lg/qcoil}
l1n tapn l1nloss {l1/2}
rl1n l1nloss vdd {6.283185*fqcoil*l1/2/qcoil}
l1p vdd l1ploss {l1/2}
rl1p l1ploss tapp {6.283185*fqcoil*l1/2/qcoil}
l2 fb l2loss {l2}
rl2 l2loss vb1 {6.283185*fqcoil*l2/qcoil}
kn l1n l2 {kcoil/sqrt(2)}
kp l1p l2 {kcoil/sqrt(2)}
.ends coils

* mixer RF pair
* Each output drives one gate through 1 pF; the mixer has its own 1.8 V supply.
.subckt mixer_load outp outn vss
xcp outp gatep sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn outn gaten sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrgp gatebias gatep vss sky130_fd_pr__res_high_po_0p35 l=19.15
xrgn gatebias gaten vss sky130_fd_pr__res_high_po_0p35 l=19.15
vgatebias gatebias vss 0.8
xmp drainp gatep tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad='int((8+1)/2)*5*0.29' as='int((8+2)/2)*5*0.29' pd='2*int((8+1)/2)*(5+0.29)' ps='2*int((8+2)/2)*(5+0.29)'
xmn drainn gaten tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad='int((8+1)/2)*5*0.29' as='int((8+2)/2)*5*0.29' pd='2*int((8+1)/2)*(5+0.29)' ps='2*int((8+2)/2)*(5+0.29)'
itail tail vss 2m
vmixer vmixer vss 1.8
xrdp vmixer drainp vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrdn vmixer drainn vss sky130_fd_pr__res_high_po_5p73 l=2.24
.ends mixer_load

* gain-step drivers
* gain_ctrl's last stage held in one step: a kit inverter on each line, its input at the level
* of the register behind it. gain_step 0, 1 and 2 steer 0, 5 and 8 units (high gain, -6 and -12 dB).
.param gain_step=0
.subckt steering en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 dvdd dvss
.param steered={gain_step == 0 ? 0 : gain_step == 1 ? 5 : 8}
vout0 out0 dvss {vdd*(0 >= steered)}
xout0 out0 dvss dvss dvdd dvdd en_out_n0 sky130_fd_sc_hd__inv_2
vtap0 tap0 dvss {vdd*(0 < steered)}
xtap0 tap0 dvss dvss dvdd dvdd en_tap_n0 sky130_fd_sc_hd__inv_2
vout1 out1 dvss {vdd*(1 >= steered)}
xout1 out1 dvss dvss dvdd dvdd en_out_n1 sky130_fd_sc_hd__inv_2
vtap1 tap1 dvss {vdd*(1 < steered)}
xtap1 tap1 dvss dvss dvdd dvdd en_tap_n1 sky130_fd_sc_hd__inv_2
vout2 out2 dvss {vdd*(2 >= steered)}
xout2 out2 dvss dvss dvdd dvdd en_out_n2 sky130_fd_sc_hd__inv_2
vtap2 tap2 dvss {vdd*(2 < steered)}
xtap2 tap2 dvss dvss dvdd dvdd en_tap_n2 sky130_fd_sc_hd__inv_2
vout3 out3 dvss {vdd*(3 >= steered)}
xout3 out3 dvss dvss dvdd dvdd en_out_n3 sky130_fd_sc_hd__inv_2
vtap3 tap3 dvss {vdd*(3 < steered)}
xtap3 tap3 dvss dvss dvdd dvdd en_tap_n3 sky130_fd_sc_hd__inv_2
vout4 out4 dvss {vdd*(4 >= steered)}
xout4 out4 dvss dvss dvdd dvdd en_out_n4 sky130_fd_sc_hd__inv_2
vtap4 tap4 dvss {vdd*(4 < steered)}
xtap4 tap4 dvss dvss dvdd dvdd en_tap_n4 sky130_fd_sc_hd__inv_2
vout5 out5 dvss {vdd*(5 >= steered)}
xout5 out5 dvss dvss dvdd dvdd en_out_n5 sky130_fd_sc_hd__inv_2
vtap5 tap5 dvss {vdd*(5 < steered)}
xtap5 tap5 dvss dvss dvdd dvdd en_tap_n5 sky130_fd_sc_hd__inv_2
vout6 out6 dvss {vdd*(6 >= steered)}
xout6 out6 dvss dvss dvdd dvdd en_out_n6 sky130_fd_sc_hd__inv_2
vtap6 tap6 dvss {vdd*(6 < steered)}
xtap6 tap6 dvss dvss dvdd dvdd en_tap_n6 sky130_fd_sc_hd__inv_2
vout7 out7 dvss {vdd*(7 >= steered)}
xout7 out7 dvss dvss dvdd dvdd en_out_n7 sky130_fd_sc_hd__inv_2
vtap7 tap7 dvss {vdd*(7 < steered)}
xtap7 tap7 dvss dvss dvdd dvdd en_tap_n7 sky130_fd_sc_hd__inv_2
.ends steering
