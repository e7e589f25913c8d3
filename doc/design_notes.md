# Design notes

These notes give the reasons behind the first-cut sizes of frost-balun and each design failure met on the way, with its cause and fix. Figures name the run that made them. "Schematic" means the project's netlists under `signoff sim`. "Scratch" means a throw-away ngspice deck of the core with ideal bias sources, which was not kept in the project.

## Input network and coils

The coils, C_in and R_F were chosen once, at tt, and are now fixed in `bench/fixture.sp`, `circuit/cs_stages.sp` and `circuit/load.sp`.

1. gm1 and cgs1 were taken from a plain ngspice operating point of M1 as first drawn (W 400 um in 2 um fingers, L 0.15 um, gate 0.78 V, drain 0.45 V, tt, 27 C): gm1 49 mS at 3.49 mA and cgg 286 fF.
2. Equations (7) to (11) of the reference's Section II, as coded in `frost_balun/model.py`, were searched for the flattest S11 in band: `python3 -m frost_balun.model derive 0.049 0.286e-12 87`. It gives L_g 1.0 nH, C_in 5 pF, R_F 78 ohm, L1 7.0 nH, L2 3.9 nH and k 0.55, with S11 below -30 dB from 3 to 5 GHz by the equations.
3. On transistors (scratch, tt) those values gave S11 of -14.0 dB or better and at least 17.4 dB of gain, but a noise figure of 5.7 to 5.8 dB, which leaves nothing for the corners against the 5.5 dB limit.
4. The values were then refined by a Nelder-Mead search on the transistor-level core (scratch, tt), which minimised the largest noise figure in band while holding S11 at -11.5 dB or better and the gain at 13 dB or more. It moved the design into the regime where R_F is small against the secondary's reactance, so the secondary returns a current close to M/L2 times the primary current. This is current feedback with no lossy element, which sets Re(Z_in) near 1/(gm1 n k) for a broadband resistive input.

The first landing fixed L_g 1.73 nH, L1 1.55 nH, L2 7.0 nH, k 0.574, C_in 2.0 pF and R_F 18.5 ohm, and the schematic at tt gave S11 of -10.3 dB or better in band (`make typ`). The coils are still those values. C_in and R_F were changed later, for noise margin and for Magic's resistor rule (see the two sections below). The equations of the reference do not hold in this regime, because equation (8) takes the split of the input current between R_F and cgs as a high-pass of R_F and cgs, which vanishes for small R_F. The model bench will need the fuller network of the architecture's model section.

## Balancer width

The architecture asked for M3 and M4 as wide as M1. In a scratch run at tt with M3 and M4 of 400 um, the balancer left 1.45 dB and 11.8 deg of imbalance at 5 GHz, and a larger C_C (up to 10 pF) did not help.

The cause is that the swings at d1 and d2 are far from opposite. M2 must copy M1's current, so d1 swings about as much as the gate of M1, while d2 barely moves when gm2 equals gm3. Every term that depends on the source voltage alone (cdb, gds and any body effect) then feeds the two outputs differently. The swings become opposite when gm2 is about twice gm3.

M3 and M4 were therefore made narrow, 40 um of nfet_01v8_lvt, which brought the scratch result to 0.17 dB and 2.1 deg. A scratch sweep of their width from 40 to 200 um showed the imbalance rising steadily with width. On the schematic at tt, gm3 is 17.7 mS against 50.3 mS for gm2 (operating point with device probes, not a bench of the project). The low-threshold device keeps vb3 low enough for its PMOS source at ss_cold. With the present bias, the `operating` bench gives vb3 of 1.20 V at ss_cold and leaves at least 0.276 V across the vb3 source PMOS at the five corners (schematic).

## Body effect in the balancer

With the bodies of M3 and M4 at vss, the scratch run at tt gave 28.6 deg of phase imbalance against 11.8 deg with each body on its source. On the present schematic, a copy with the bodies at vss gave 0.34 dB and 4.79 deg at tt (`signoff sim ... sparam --corner tt`), against 0.11 dB and 2.71 deg with the bodies on their sources. The cause is the gmb term, which adds -gmb (v1 + v2) to the sum of the two drain currents. M3 and M4 now sit in isolated p-wells in deep n-well, each body tied to its own source, and the balancer gained a vdd port for the deep n-well. The p-well junction of each is estimated in the netlist (see the well junctions below).

## Gate resistance

The kit's MOS models carry no gate resistance. M1 and M2 are drawn as 2 um fingers contacted at both ends, and `cs_stages` carries the estimated gate and route resistance (0.6 ohm for M1, 0.4 ohm for M2). With 27 ohm in place of the 0.6 ohm, as for 10 um fingers contacted at one end, a copy of the schematic gave a noise figure of 6.71 dB at tt and 8.04 dB at ss_hot (`signoff sim ... noise`), against 4.13 dB and 5.23 dB.

## Noise margin at ss_hot

The first landing left 5.23 dB of noise figure at ss_hot against the 5.5 dB limit, which mismatch and the drawn layout would take away. The noise bench's listing at 5 GHz gave F - 1 = 2.34, of which M1 0.91, M2 0.66, M3 0.29, the loss of L_g 0.11 and the eight R_D legs 0.23. The branch current could not grow, because the power at tt was needed for the bias (see below). The changes are:

| part | first landing | now | reason |
|---|---|---|---|
| C_in | 2.0 pF | 6.0 pF, bottom plate on rfin | moves the input resonance down toward the band, which cuts M1's share at 3 GHz |
| C_B | 0.8 pF | 1.6 pF | less of M2's noise reaches the output through the capacitance at d1 |
| M1, M2 | 440 um, 220 fingers | 420 um, 210 fingers | balances the noise figure at 3 and 5 GHz |
| R_D | 95 ohm, four legs of 5.45 um a side | 110 ohm, four legs of 6.5 um a side | cuts the share of the R_D legs |
| MIM bottom plates | not modelled | 46.5 fF on rfin, 14.7 fF on g2 | the kit's MIM model has none (met3 to substrate, 12.37 aF/um2 and 40.99 aF/um) |

With these the noise figure at ss_hot is 4.87 dB and at tt 3.85 dB, so the stretch row of 4 dB at tt is met too. S11 at ss_hot is -7.77 dB. The listing at ss_hot now gives F - 1 = 2.04, of which M1 0.86, M2 0.54, M3 0.24 and L_g 0.11 (`signoff sim signoff/frost-balun.toml noise --corner ss_hot`, schematic).

Failures met on the way, each from copies of the schematic under `signoff sim`:
- The study's 30 um balancer devices broke the vb3 headroom row. A narrower M3 needs more gate voltage, so vb3 rose to 1.43 V at ss_hot and left 0.187 V across the vb3 source PMOS (first-cut bias), against 0.2 V. M3 and M4 stay at 40 um.
- M2's noise leaks through the capacitance at d1. The balancer forces the output currents equal, so M2's noise reaches the output only in the ratio of the load on d1 to gm2 times the C_B divider. 100 fF more at d1 cost 0.21 dB of noise figure and 0.55 dB of S11 at ss_hot, while 100 fF at d2 cost nothing. C_B of 2 pF took the amplitude imbalance to 0.29 dB and cost S11, so 1.6 pF was kept.
- The noise figure against frequency is a bowl, and M1's width sets which end is worse. L_g with C_in in series resonates near 6.7 GHz, above the band, so at 3 GHz M1's share reached 1.18. With 200 fingers the peak moved to 3 GHz and S11 at ss_hot fell to -7.26 dB. 210 fingers with 6 pF balance the two ends.
- Counting the MIM bottom plates cost 0.06 dB of noise figure at the old sizes. C_in's bottom plate is therefore placed on rfin, where it costs less than at the gate.

## R_F legs and well junctions

Magic's rules reject a res_high_po body shorter than 0.51 um, and R_F had legs of 0.35 um. R_F is now six legs of 5.73 um by 0.51 um, 16.9 ohm in all (a lone-resistor operating point at tt), which keeps every row.

Magic does not extract the p-well to deep n-well junction, so the drawn core's schematic can hold no diode_pw2dn, and the kit's diode model stalled the supply ramp of the whole LNA. With the diodes, the biasstart bench stopped on 'timestep too small' at 5 us at ss_hot and at 551 us at tt, and at 7.1 us and 548 us with gear integration. Each junction is now a fixed capacitor from d1 or d2 to vdd of 44.6 fF, the kit's diode at 1.4 V of reverse bias for 126 um2 and 46 um of perimeter (a plain ngspice AC run of the lone diode at tt). With them every ramp completes, at the five corners and the crossings. Magic's extraction gives about 2.65 fF for 20 um2 of well, so the extracted core will carry less junction capacitance than the schematic.

## Bias

The bias was rebuilt for matching, because the first cut's small replicas gave the supply current a sigma of 10.98% at tt over 100 samples. Over 30 samples at ss_hot the noise figure then reached 5.88 dB and S11 -6.88 dB (`signoff sim signoff/frost-balun.toml noise --corner ss_hot` and `sparam --corner ss_hot`, first landing with the project's sampled rows).

| part | first landing | now |
|---|---|---|
| reference | beta multiplier in moderate inversion, L 1 um, 100 uA output | weak inversion, L 8 um, K = 4, R_S 6.3 kohm, 66 uA output |
| input diode and sinks | L 0.15 um | L 8 um; one sink for the vb3 source and the cascode bias (weak-inversion PMOS diode), one for the replica current (strong-inversion PMOS diode) |
| M1 replica | 3 of 220 fingers, 45 uA | 31 of 210 fingers, about 517 uA |
| vb3 | a separate M3 copy on a 4.7 kohm foot, 83 uA | vb1 plus the drop of 20 uA in 25 kohm, carried by the replica branch |

In weak inversion the reference's gm is ln K over R_S, still a constant-gm bias, and its current follows kT/q over R_S rather than the mobility and R_S squared. The vb3 shift is the drop of a current set by the same R_S, so it no longer depends on the resistor corner.

| figure | first landing | now | run |
|---|---|---|---|
| supply current, sigma over mean, 100 samples at tt | 10.98% | 1.86% | `operating --corner tt` |
| noise figure, 30 samples at ss_hot | 4.80 to 5.88 dB | 4.80 to 4.96 dB | `noise --corner ss_hot` |
| S11, 30 samples at ss_hot | -8.79 to -6.88 dB | -7.91 to -7.62 dB | `sparam --corner ss_hot` |
| vb3 source headroom, 30 samples at ss_hot | 0.206 V least | 0.264 V least | `operating --corner ss_hot` |
| vb3 source headroom at ss, 1.62 V, 85 C, res and cap low | 0.155 V | 0.242 V | `signoff sim bench/crossings.toml operating --corner ss_hot_1v62_low` |
| power at tt | 13.24 mW | 13.70 mW | `tran --corner tt` |

Every figure is schematic, from `signoff sim signoff/frost-balun.toml` unless another file is named. Note that 10 of the 100 samples at tt draw more than 14 mW from the supply (operating point current times 1.8 V), against the 13.70 mW of the nominal schematic, which the specification's power row judges. The replica still sets most of the spread: a copy with the replica twice as large (and twice the current) gave 1.44%, so the replica's share is about 1.7% and everything else about 0.8%. The replica must stay at L 0.15 um to track M1 over the corners, so a larger one costs current, and 13.70 mW leaves no room for it.

The reference's current is 66.2 uA at tt, 46.8 uA at ss_cold, 65.1 uA at ss_hot and 90.3 uA at ff_hot, and the branch current 3.50, 2.42, 3.36 and 4.96 mA (`operating` bench). Compared with the first landing the branch current at ss_hot rose from 3.30 mA, which helps the noise figure there, and at ss_cold it fell from 2.44 mA, where the noise figure (3.65 dB) and gain are far from their limits. The power at ff_hot is 21.3 mW, which the specification does not bound.

Failures met on the way, each from copies of the schematic under `signoff sim`:
- The vb3 source PMOS left saturation at ss, 1.62 V, 85 C with low resistors. The first cut's current went as 1/(mu R_S^2), so the foot drop rose about 25% there while Vgs of M3 rose with 4.9 mA of branch current. The weak-inversion reference and the resistor-drop shift fixed it.
- A regular PMOS mirror of W/L 2 starved the reference at 1.62 V. It needed 1.4 V of source-gate voltage at ss_cold, which squeezed xmnb and moved iref 6% between 1.62 and 1.98 V. A wider, longer mirror (W/L 8, L 8 um) fixed it.
- An L 20 um, W 0.42 um nfet_01v8 as the start-up leg drew 855 uA in one sample at ss_hot and pulled vb3 to the supply, and a lone deck of that device stopped on a BSIM4 fatal parameter check. The leg is now two L 4 um devices in series, the geometry the first landing used without trouble.
- A strong-inversion PMOS diode sits too low for a cascoded sink at ss_cold (about 0.6 V), so its sink is long and has no cascode.
- After the signal path moved to 210 fingers, the replica of 33 of 220 fingers gave 3.53 mA a branch. It is now 31 of 210 fingers with its source trimmed, which gives 3.50 mA.

## Start-up of the bias

The `biasstart` bench ramps the supply of the whole LNA, with its coils and mixer load, from 0 V over 1 ms, and compares the supply current at 1 ms with that of the operating point. Every corner and crossing reaches 1.0000 to 1.0002 of it (`signoff sim signoff/frost-balun.toml biasstart` and `make crossings`, schematic).

The ramp alone can't show the mirrors' start-up leg at work. The PMOS gates of the cascode-bias loop start at 0 V with everything else, so the loop turns on by itself as the supply rises: with the start-up leg removed, the ramp still reached 1.0000 to 1.0002 at all five corners (a patched copy under `signoff sim`). An operating point with nodesets on the dead state also found the live state. The bench therefore holds a second copy of the LNA at the full supply whose loop starts in its zero-current state (pbias1 at the supply and the cascode bias at 0 V, set by `.ic`), and judges vb3 200 us after it is released. With the leg, vb3 is back at its operating value within 20 us at ss_cold. Without it, vb3 stays near 0.9 V through the whole 200 us at tt, ss_cold and ff_cold (0.713 of the operating value at ff_cold), while leakage lifts the loop at the hot corners. The planted fault `mirrors_startup_missing` removes the leg and fails the bias_restart row.

Note that `.ic` names inner nets of the mirrors, which change once the core is drawn and extracted.

## Kick response

The first landing judged the kick over 5 to 10 ns after it, and most of that figure was the bias settling that begins at t = 0. Run to 200 ns at ss_cold, its common-mode deviation over the early peak grew from 0.0029 to 0.0050, so the window missed the slow bias loops. The `kick` bench now holds four copies of the LNA, each with its own supply, coils, source and mixer load: one at rest, one kicked with 1 mA for 100 ps into outp, one with 1 mA for 100 ps into vb1, and one with a 100 mV supply dip of 1 ns. Each response is the copy's departure from the copy at rest on the same time steps, with its own starting value taken off. The figure is the largest deviation from 600 to 700 ns after the kick over the largest in the first 100 ns, for the differential and the common mode of each kick, and the largest of the six is printed as decay_ratio. It is printed only while the least supply current of the four copies is above 2 mA. A dead bias draws about 0.1 mA.

The slowest tail is the vb1 kick. With the first-cut bias it decayed with about 86 ns at tt and 110 to 116 ns at ss_cold and ss_hot, because the vb1 filter also sees C_in and M1's gate, and with the later window only 300 ns after the earlier one ss_cold read 0.099 against the limit of 0.1. The run was therefore lengthened to 701 ns. The guard was 5 mA at first, which would have called the crossings sf_cold_1v62_high (4.51 mA) and ff_cold_1v62_high (4.83 mA) dead. A run takes 7 to 9 s.

decay_ratio is 0.016 at worst, at ss_hot (`signoff sim signoff/frost-balun.toml kick`, schematic), and 0.025 at ff_hot_1v98_high among the crossings. The planted fault that kills the reference's start-up injector still does not fail the kick row, because every copy starts from the operating point, where ngspice finds the live reference. It stays a listed miss, and the startup_alive row catches it.

## Corner crossings

Each block's benches were run at 16 crossings of the specification's ranges (slow and fast transistors at both supply ends and both temperatures, the passives opposite the transistors, sf, fs and tt), with `make crossings`, which runs `signoff sim bench/crossings.toml operating sparam noise tran kick startup biasstart --samples 0`. Every row holds at every crossing, on the schematic. The figures nearest their limits:

| row | worst of the five corners | worst crossing |
|---|---|---|
| noise figure | 4.87 dB, ss_hot | 4.71 dB, ss_hot_1v98_high |
| S11 | -7.77 dB, ss_hot | -7.99 dB, fs_hot_1v62_high |
| gain | 19.98 dB, ff_cold | 19.25 dB, ss_cold_1v62_low |
| amplitude imbalance | 0.254 dB, ss_hot | 0.258 dB, ff_hot_1v62_low |
| phase imbalance | 2.32 deg, ff_cold | 3.33 deg, ff_cold_1v62_high |
| mu | 1.46, ss_hot | 1.43, fs_hot_1v98_low |
| vb3 source headroom | 0.276 V, ss_hot | 0.241 V, fs_hot_1v62_high |
| kick decay_ratio | 0.016, ss_hot | 0.025, ff_hot_1v98_high |
| reference start-up ratio | 0.988 to 1.002 | 0.988 to 1.015 |
| startup_alive | 46.7 uA, ss_cold | 46.1 uA, ff_cold_1v62_high |

CI runs only the specification's five corners, so the crossings are not gated and are run again by hand after a change to a block.

## Checks of the benches

A lone res_high_po gives exactly the noise of an ideal resistor of the same value in `.noise` at every corner (`resnoise` bench, noise_ratio 1.000), so the kit's poly resistors make their thermal noise and the noise figures can be trusted on that count.

The sparam deck sees the outputs through 10 nF bench capacitors, because a port keeps its 50 ohm at DC. Its operating point gives outp at 1.4586 V and 1.044 V across M4 at tt, equal to the tran deck's operating point (`signoff sim ... sparam --corner tt` and `tran --corner tt`).

The tran deck first failed to measure power, because the supply node was not saved for the transient. It now saves it.
