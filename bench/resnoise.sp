frost-balun lone resistor noise
* A poly resistor must make 4kTR of noise before any noise figure is trusted; the
* reference is an ideal resistor trimmed to the value the kit's resistor takes at this corner.

* resistance at this corner
vdc top 0 dc 1
xmeasured top 0 0 sky130_fd_pr__res_high_po_1p41 l=3.83

* noise of the kit's resistor and of the ideal one, each fed through a noiseless 1 Gohm
vkit feedkit 0 dc 0 ac 1
rfeedkit feedkit kit 1e9 noisy=0
xkit kit 0 0 sky130_fd_pr__res_high_po_1p41 l=3.83
videal feedideal 0 dc 0 ac 1
rfeedideal feedideal ideal 1e9 noisy=0
rideal ideal 0 1k

.control
op
let resistance = -1/i(vdc)
echo "resistance_ohm = $&resistance"
alter rideal resistance = $&resistance

noise v(kit) vkit lin 1 10e6 10e6
let kit_noise = onoise_spectrum
set kit_noise = "$&kit_noise"
noise v(ideal) videal lin 1 10e6 10e6
let ideal_noise = onoise_spectrum
echo "kit noise $kit_noise V/rtHz, ideal $&ideal_noise V/rtHz"
let noise_ratio = ($kit_noise/ideal_noise)^2
echo "noise_ratio = $&noise_ratio"
.endc
.end
