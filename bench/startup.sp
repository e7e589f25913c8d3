frost-balun start-up

* solver
.options klu

* supplies
vramp vddramp 0 pwl(0 0 1m {vdd})
vstep vddstep 0 pwl(0 0 1n {vdd})

* references
xref1 vddramp 0 iref1 reference
xref2 vddstep 0 iref2 reference

* ammeters and mirror diode loads
vmeter1 iref1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
vmeter2 iref2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
save i(vmeter1) i(vmeter2) @m.xref1.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xref1.xmpu3.msky130_fd_pr__pfet_01v8[id]

* ramp from 0 V, so every node starts at 0
tran 1u 1.1m 0 1u uic

* take both currents at 1 ms
meas tran iref1 find i(vmeter1) at=1m
meas tran iref2 find i(vmeter2) at=1m
meas tran injector find @m.xref1.xmsu.msky130_fd_pr__nfet_01v8[id] at=1m
meas tran pullup find @m.xref1.xmpu3.msky130_fd_pr__pfet_01v8[id] at=1m

let iref1_ua = iref1*1e6
let iref2_ua = iref2*1e6
let iref_min_ua = min(iref1_ua, iref2_ua)
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "iref_min_ua = $&iref_min_ua"

* print ratios only when both references run, since two dead ones leak alike
if iref_min_ua > 40
  let iref_ratio = iref1/iref2
  let startup_ratio = (abs(injector) + abs(pullup))/iref1
  echo "iref_ratio = $&iref_ratio"
  echo "startup_ratio = $&startup_ratio"
else
  echo "startup: reference dead, iref1 = $&iref1_ua uA, iref2 = $&iref2_ua uA"
end
.endc

.end
