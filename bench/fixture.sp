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
