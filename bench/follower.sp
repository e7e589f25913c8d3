frost-balun vb3 follower under a walk of eight switched units

.param dvdd=1.8

* supplies and bench nodes
* The follower and its step copy have supplies of their own, so that their currents show. The
* logic supply stays at 1.8 V; source stands for d1 and d2, drain for the outputs.
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vddstep vddstep 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source 0 0.4
vdrain drain 0 1.4

* bias and follower
* The reference is not part of the follower, so an ideal 66 uA stands for its output, as in the
* core bench; irefdc can be set to a corner's own reference current.
.param irefdc=66u
iref vdd iref dc {irefdc}
xmirrors iref vb1 vb2 vb3 vdd 0 mirrors
xfollower vb3 vb3buf iref vddf 0 follower

* gate feed of one steered device
* switches at the bias end of the 5 kohm feed, a C_C of about 100 fF to the opposite source, a 6 um gate
.subckt feed vb3buf enb vdd source drain vss
xswitchp top enb vb3buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitchn top enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfeed top gate vss sky130_fd_pr__res_high_po_0p35 l=4.06
xcc gate source sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xdevice drain gate source source sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends feed

* steered unit
* one feed a side, both switched by one kit inverter on the logic supply; signoff takes the
* inverter from the kit's standard-cell SPICE by its name
.subckt unit en vb3buf vdd dvdd source drain vss
xinverter en vss vss dvdd dvdd enb sky130_fd_sc_hd__inv_2
xfeedn vb3buf enb vdd source drain vss feed
xfeedp vb3buf enb vdd source drain vss feed
.ends unit

* a feed that stays on
* Its gate is what d1 follows during a change.
xfixedfeed vb3buf fixedgate 0 sky130_fd_pr__res_high_po_0p35 l=4.06
xfixedcc fixedgate source sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xfixeddevice drain fixedgate source source sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=10
+ ad='int((10+1)/2)*3*0.29' as='int((10+2)/2)*3*0.29' pd='2*int((10+1)/2)*(3+0.29)' ps='2*int((10+2)/2)*(3+0.29)'

* walk of eight units, one a clock of 8 ns from 100 ns
* At 200 ns every unit turns off, and at 230 ns all turn on at once, as a reset in use would.
ven0 en0 0 pwl(0 0 100n 0 100.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven1 en1 0 pwl(0 0 108n 0 108.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven2 en2 0 pwl(0 0 116n 0 116.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven3 en3 0 pwl(0 0 124n 0 124.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven4 en4 0 pwl(0 0 132n 0 132.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven5 en5 0 pwl(0 0 140n 0 140.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven6 en6 0 pwl(0 0 148n 0 148.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
ven7 en7 0 pwl(0 0 156n 0 156.1n {dvdd} 200n {dvdd} 200.1n 0 230n 0 230.1n {dvdd})
vmeter0 vb3buf vb3bufunit0 0
xunit0 en0 vb3bufunit0 vdd dvdd source drain 0 unit
xunit1 en1 vb3buf vdd dvdd source drain 0 unit
xunit2 en2 vb3buf vdd dvdd source drain 0 unit
xunit3 en3 vb3buf vdd dvdd source drain 0 unit
xunit4 en4 vb3buf vdd dvdd source drain 0 unit
xunit5 en5 vb3buf vdd dvdd source drain 0 unit
xunit6 en6 vb3buf vdd dvdd source drain 0 unit
xunit7 en7 vb3buf vdd dvdd source drain 0 unit

* small-signal step
* A second follower sees a copy of vb3 with a 5 mV step at 2 ns.
ecopy vb3copy 0 vb3 0 1
vstep vb3step vb3copy pwl(0 0 2n 0 2.1n 5m)
xfollowerstep vb3step vb3bufstep iref vddstep 0 follower

.control
save vb3 vb3buf vb3bufstep fixedgate vddf vddf#branch vmeter0#branch
tran 10p 300n 0 50p

* at rest before the walk
meas tran idd_rest avg i(vddf) from=90n to=99n
meas tran vb3_rest avg v(vb3) from=90n to=99n
meas tran vb3buf_rest avg v(vb3buf) from=90n to=99n
meas tran gate_rest avg v(fixedgate) from=90n to=99n
let follower_idd_ua = -1e6*idd_rest
let offset_mv = 1000*(vb3buf_rest - vb3_rest)
let out_vsd = v(vddf)[0] - vb3buf_rest
echo "follower_idd_ua = $&follower_idd_ua"
echo "offset_mv = $&offset_mv"
echo "out_vsd = $&out_vsd"

* the walk
let walk = (time ge 99n) * (time lt 199n)
let dev = vb3buf_rest - v(vb3buf)
let vb3_dip_mv = 1000*vecmax(walk*(vb3_rest - v(vb3)))
let vb3buf_dip_mv = 1000*vecmax(walk*dev)
let vb3buf_rise_mv = 1000*vecmax(walk*(-dev))
let gate_dip_mv = 1000*vecmax(walk*(gate_rest - v(fixedgate)))
let follower_idd_peak_ua = -1e6*vecmin(walk*i(vddf))
echo "vb3_dip_mv = $&vb3_dip_mv"
echo "vb3buf_dip_mv = $&vb3buf_dip_mv"
echo "vb3buf_rise_mv = $&vb3buf_rise_mv"
echo "gate_dip_mv = $&gate_dip_mv"
echo "follower_idd_peak_ua = $&follower_idd_peak_ua"
* charge that the first unit draws in its clock
meas tran unit_charge integ i(vmeter0) from=99n to=107n
let unit_charge_pc = 1e12*unit_charge
echo "unit_charge_pc = $&unit_charge_pc"

* recovery within 5 mV
* from the walk's last edge until vb3buf stays within 5 mV, and the edges after which it
* is still more than 5 mV off one clock later
let out = abs(dev) gt 5m
let tlast = vecmax(out*(time ge 156n)*(time lt 199n)*time)
let vb3buf_recover_ns = 0
if tlast gt 0
  let vb3buf_recover_ns = 1e9*(tlast - 156n)
end
echo "vb3buf_recover_ns = $&vb3buf_recover_ns"
let edges_unrecovered = 0
let k = 0
while k lt 8
  let tnext = 108e-9 + 8e-9*k
  let near = (time ge tnext - 0.1n) * (time le tnext)
  if vecmax(near*abs(dev)) gt 5m
    let edges_unrecovered = edges_unrecovered + 1
  end
  let k = k + 1
end
echo "edges_unrecovered = $&edges_unrecovered"

* all eight at once
let together = time ge 229n
let all_dip_mv = 1000*vecmax(together*dev)
let all_vb3_dip_mv = 1000*vecmax(together*(vb3_rest - v(vb3)))
echo "all_dip_mv = $&all_dip_mv"
echo "all_vb3_dip_mv = $&all_vb3_dip_mv"

* small-signal step of the second follower
meas tran step_before avg v(vb3bufstep) from=1n to=2n
meas tran step_after avg v(vb3bufstep) from=80n to=95n
let rise = (time ge 2n) * (time le 95n)
let step_peak = vecmax(rise*(v(vb3bufstep) - step_before))
let step_final_mv = 1000*(step_after - step_before)
let overshoot_pct = 100*(1000*step_peak - step_final_mv)/step_final_mv
echo "step_final_mv = $&step_final_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
