# Design notes

These notes give the reasons behind the first-cut sizes of frost-balun and each design failure met on the way, with its cause and fix. Figures name the run that made them. "Schematic" means the project's netlists under `signoff sim`. "Scratch" means a throw-away ngspice deck of the core with ideal bias sources, which was not kept in the project.

## Input network and coils

The coils, C_in and R_F were chosen once, at tt, and are now fixed in `bench/fixture.sp`, `circuit/cs_stages.sp` and `circuit/load.sp`.

1. gm1 and cgs1 were taken from a plain ngspice operating point of M1 as first drawn (W 400 um in 2 um fingers, L 0.15 um, gate 0.78 V, drain 0.45 V, tt, 27 C): gm1 49 mS at 3.49 mA and cgg 286 fF.
2. Equations (7) to (11) of the reference's Section II, as coded in `frost_balun/model.py`, were searched for the flattest S11 in band: `python3 -m frost_balun.model derive 0.049 0.286e-12 87`. It gives L_g 1.0 nH, C_in 5 pF, R_F 78 ohm, L1 7.0 nH, L2 3.9 nH and k 0.55, with S11 below -30 dB from 3 to 5 GHz by the equations.
3. On transistors (scratch, tt) those values gave S11 of -14.0 dB or better and at least 17.4 dB of gain, but a noise figure of 5.7 to 5.8 dB, which leaves nothing for the corners against the 5.5 dB limit.
4. The values were then refined by a Nelder-Mead search on the transistor-level core (scratch, tt), which minimised the largest noise figure in band while holding S11 at -11.5 dB or better and the gain at 13 dB or more. It moved the design into the regime where R_F is small against the secondary's reactance, so the secondary returns a current close to M/L2 times the primary current. This is current feedback with no lossy element, which sets Re(Z_in) near 1/(gm1 n k) for a broadband resistive input.

The first landing fixed L_g 1.73 nH, L1 1.55 nH, L2 7.0 nH, k 0.574, C_in 2.0 pF and R_F 18.5 ohm, and the schematic at tt gave S11 of -10.3 dB or better in band (`make typ`). The coils are still those values. C_in and R_F were changed later, for noise margin and for Magic's resistor rule (see the two sections below). The equations of the reference do not hold in this regime, because equation (8) takes the split of the input current between R_F and cgs as a high-pass of R_F and cgs, which vanishes for small R_F. The model bench solves the fuller network instead (see "The gain and noise model").

## Balancer width

The architecture asked for M3 and M4 as wide as M1. In a scratch run at tt with M3 and M4 of 400 um, the balancer left 1.45 dB and 11.8 deg of imbalance at 5 GHz, and a larger C_C (up to 10 pF) did not help.

The cause is that the swings at d1 and d2 are far from opposite. M2 must copy M1's current, so d1 swings about as much as the gate of M1, while d2 barely moves when gm2 equals gm3. Every term that depends on the source voltage alone (cdb, gds and any body effect) then feeds the two outputs differently. The swings become opposite when gm2 is about twice gm3.

M3 and M4 were therefore made narrow, 40 um of nfet_01v8_lvt, which brought the scratch result to 0.17 dB and 2.1 deg. A scratch sweep of their width from 40 to 200 um showed the imbalance rising steadily with width. On the schematic at tt, gm3 is 17.7 mS against 50.3 mS for gm2 (operating point with device probes, not a bench of the project). The low-threshold device keeps vb3 low enough for its PMOS source at ss_cold. With the bias of that time, the `operating` bench gave vb3 of 1.20 V at ss_cold and left at least 0.276 V across the vb3 source PMOS at the five corners (schematic). Once the core was drawn, M3 and M4 went to 60 um in 3 um fingers (see "Extracted capacitance of the first drawn core").

## Body effect in the balancer

With the bodies of M3 and M4 at vss, the scratch run at tt gave 28.6 deg of phase imbalance against 11.8 deg with each body on its source. On the present schematic, a copy with the bodies at vss gave 0.34 dB and 4.79 deg at tt (`signoff sim ... sparam --corner tt`), against 0.11 dB and 2.71 deg with the bodies on their sources. The cause is the gmb term, which adds -gmb (v1 + v2) to the sum of the two drain currents. M3 and M4 now sit in isolated p-wells in deep n-well, each body tied to its own source, and the balancer gained a vdd port for the deep n-well. The p-well junction of each is estimated in the netlist (see the well junctions below).

## Gate resistance

The kit's MOS models carry no gate resistance. M1 and M2 are 2 um fingers contacted at both ends. Until the core was drawn, `cs_stages` carried an estimated gate and route resistance (0.6 ohm for M1, 0.4 ohm for M2); the drawn figures and how they are judged are in "Gate resistance of the drawn core". With 27 ohm in place of the 0.6 ohm, as for 10 um fingers contacted at one end, a copy of the schematic gave a noise figure of 6.71 dB at tt and 8.04 dB at ss_hot (`signoff sim ... noise`), against 4.13 dB and 5.23 dB.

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

Magic's rules reject a res_high_po body shorter than 0.51 um, and R_F had legs of 0.35 um. R_F became six legs of 5.73 um by 0.51 um, 16.9 ohm in all (a lone-resistor operating point at tt), which kept every row. It is four such legs now, 25.4 ohm (see "Extracted capacitance of the first drawn core").

Magic does not extract the p-well to deep n-well junction as a diode, so the drawn core's schematic can hold no diode_pw2dn, and the kit's diode model stalled the supply ramp of the whole LNA. With the diodes, the biasstart bench stopped on 'timestep too small' at 5 us at ss_hot and at 551 us at tt, and at 7.1 us and 548 us with gear integration. Each junction then became a fixed capacitor from d1 or d2 to vdd of 44.6 fF, the kit's diode at 1.4 V of reverse bias for 126 um2 and 46 um of perimeter (a plain ngspice AC run of the lone diode at tt). With them every ramp completed, at the five corners and the crossings. Now that the core is drawn, the schematic that LVS compares holds no junction, and Magic's extraction carries each as 7.9 fF from d1 or d2 to vdd (the drawn wells are smaller than the estimate's), with which every ramp completes too.

## Bias

The bias was rebuilt for matching, because the first cut's small replicas gave the supply current a sigma of 10.98% at tt over 100 samples. Over 30 samples at ss_hot the noise figure then reached 5.88 dB and S11 -6.88 dB (`signoff sim signoff/frost-balun.toml noise --corner ss_hot` and `sparam --corner ss_hot`, first landing with the project's sampled rows).

| part | first landing | now |
|---|---|---|
| reference | beta multiplier in moderate inversion, L 1 um, 100 uA output | weak inversion, L 8 um, K = 4, R_S 6.3 kohm, 66 uA output |
| input diode and sinks | L 0.15 um | L 8 um; one sink for the vb3 source and the cascode bias (weak-inversion PMOS diode), one for the replica current (strong-inversion PMOS diode) |
| M1 replica | 3 of 220 fingers, 45 uA | 31 of 210 fingers, about 517 uA |
| vb3 | a separate M3 copy on a 4.7 kohm foot, 83 uA | vb1 plus the drop of 20 uA in 23 kohm (25 kohm until the vb3 headroom fix below), carried by the replica branch |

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

The reference's current is 66.2 uA at tt, 46.8 uA at ss_cold, 65.1 uA at ss_hot and 90.3 uA at ff_hot, and the branch current 3.50, 2.42, 3.36 and 4.96 mA (`operating` bench). Compared with the first landing the branch current at ss_hot rose from 3.30 mA, which helps the noise figure there, and at ss_cold it fell from 2.44 mA, where the noise figure (3.65 dB) and gain are far from their limits. The power at ff_hot was 21.3 mW then; it is 21.38 mW on the capacitance extraction of the present drawing (`signoff run signoff/frost-balun.toml`, tran at ff_hot), which the specification does not bound.

Failures met on the way, each from copies of the schematic under `signoff sim`:
- The vb3 source PMOS left saturation at ss, 1.62 V, 85 C with low resistors. The first cut's current went as 1/(mu R_S^2), so the foot drop rose about 25% there while Vgs of M3 rose with 4.9 mA of branch current. The weak-inversion reference and the resistor-drop shift fixed it.
- A regular PMOS mirror of W/L 2 starved the reference at 1.62 V. It needed 1.4 V of source-gate voltage at ss_cold, which squeezed xmnb and moved iref 6% between 1.62 and 1.98 V. A wider, longer mirror (W/L 8, L 8 um) fixed it.
- An L 20 um, W 0.42 um nfet_01v8 as the start-up leg drew 855 uA in one sample at ss_hot and pulled vb3 to the supply, and a lone deck of that device stopped on a BSIM4 fatal parameter check. The leg is now two L 4 um devices in series, the geometry the first landing used without trouble.
- A strong-inversion PMOS diode sits too low for a cascoded sink at ss_cold (about 0.6 V), so its sink is long and has no cascode.
- After the signal path moved to 210 fingers, the replica of 33 of 220 fingers gave 3.53 mA a branch. It is now 31 of 210 fingers with its source trimmed, which gives 3.50 mA.

### vb3 headroom when hot at low supply and low resistance

The vb3 source PMOS kept only 0.191 V at fs, 1.62 V, 85 C with low resistors, against the vb3_headroom row's 0.2 V (`signoff sim bench/crossings.toml operating --corner fs_hot_1v62_low`, capacitance extraction). Its gate-source loop is set by vb3, and vb3 sat high there because the replica's gate (vb1, 0.82 V) rises when hot and the reference's current, 88 uA with low resistors, lifts the drop in xrshift. d1 was at 0.495 V, well above what M1 needs. xrshift went from 104 um (25 kohm) to 96 um (23 kohm), which lowers vb3 and d1 by about 35 mV at that crossing. On the capacitance extraction:

| figure | xrshift 104 um | 96 um | run |
|---|---|---|---|
| vb3 source headroom, fs_hot_1v62_low | 0.191 V | 0.225 V | `signoff sim bench/crossings.toml operating --corner fs_hot_1v62_low` |
| vb3 source headroom, sf_hot_1v62_low | 0.288 V | 0.327 V | same, `--corner sf_hot_1v62_low` |
| vb3 source headroom, ss_hot, least of 30 samples | | 0.282 V | `signoff sim signoff/frost-balun.toml operating --corner ss_hot --samples 30` |
| d1 at ss_cold | | 0.343 V | `operating --corner ss_cold` |
| phase imbalance at ss_hot, ss_cold, ff_cold | 2.91, 3.16, 3.29 deg | 2.88, 3.16, 3.29 deg | `sparam --corner CORNER --samples 0` |

Gain, S11 and mu moved by 0.03 dB or less at those corners, because the replica's cascode follows d1 and the branch current stays the same.

## Start-up of the bias

The `biasstart` bench ramps the supply of the whole LNA, with its coils and mixer load, from 0 V over 1 ms, and compares the supply current at 1 ms with that of the operating point. Every corner and crossing reaches 1.0000 to 1.0002 of it (`signoff sim signoff/frost-balun.toml biasstart` and `make crossings`, schematic).

The ramp alone can't show the mirrors' start-up leg at work. The PMOS gates of the cascode-bias loop start at 0 V with everything else, so the loop turns on by itself as the supply rises: with the start-up leg removed, the ramp still reached 1.0000 to 1.0002 at all five corners (a patched copy under `signoff sim`). An operating point with nodesets on the dead state also found the live state. The bench therefore holds a second copy of the LNA at the full supply whose loop starts in its zero-current state (pbias1 at the supply and the cascode bias at 0 V, set by `.ic`), and judges vb3 200 us after it is released. With the leg, vb3 is back at its operating value within 20 us at ss_cold. Without it, vb3 stays near 0.9 V through the whole 200 us at tt, ss_cold and ff_cold (0.713 of the operating value at ff_cold), while leakage lifts the loop at the hot corners. The planted fault `mirrors_startup_missing` removes the leg and fails the bias_restart row.

Note that `.ic` names inner nets of the mirrors, which change once the core is drawn and extracted.

## Kick response

The first landing judged the kick over 5 to 10 ns after it, and most of that figure was the bias settling that begins at t = 0. Run to 200 ns at ss_cold, its common-mode deviation over the early peak grew from 0.0029 to 0.0050, so the window missed the slow bias loops. The `kick` bench now holds four copies of the LNA, each with its own supply, coils, source and mixer load: one at rest, one kicked with 1 mA for 100 ps into outp, one with 1 mA for 100 ps into vb1, and one with a 100 mV supply dip of 1 ns. Each response is the copy's departure from the copy at rest on the same time steps, with its own starting value taken off. The figure is the largest deviation from 600 to 700 ns after the kick over the largest in the first 100 ns, for the differential and the common mode of each kick, and the largest of the six is printed as decay_ratio. It is printed only while the least supply current of the four copies is above 2 mA. A dead bias draws about 0.1 mA.

The slowest tail is the vb1 kick. With the first-cut bias it decayed with about 86 ns at tt and 110 to 116 ns at ss_cold and ss_hot, because the vb1 filter also sees C_in and M1's gate, and with the later window only 300 ns after the earlier one ss_cold read 0.099 against the limit of 0.1. The run was therefore lengthened to 701 ns. The guard was 5 mA at first, which would have called the crossings sf_cold_1v62_high (4.51 mA) and ff_cold_1v62_high (4.83 mA) dead.

decay_ratio is 0.016 at worst, at ss_hot (`signoff sim signoff/frost-balun.toml kick`, schematic), and 0.025 at ff_hot_1v98_high among the crossings. The planted fault that kills the reference's start-up injector still does not fail the kick row, because every copy starts from the operating point, where ngspice finds the live reference. It stays a listed miss, and the startup_alive row catches it.

On the extracted core a run took about 200 s, and most of it went into the step grid. ngspice cuts the step to a tenth of the gap after each breakpoint, so each 10 ps edge of the grid cost about 4.5 steps: with the grid over the first 20 ns, 8,900 of the run's 9,600 time points lay in it. Every early peak but the slow bias loops' lies within 1.1 ns of the kicks' start (the outp kick at 1.03 ns, the vb1 kick's differential mode at 1.79 ns, the supply dip at 1.07 and 2.08 ns), and the term that sets decay_ratio at every corner, the vb1 kick's common mode, peaks at about 84 ns and again near 682 ns, where the 1 ns step limit sets the steps. The grid now ends 1 ns after the supply dip (0.9 to 3.1 ns, about 1,700 time points in all). In a copy of the deck that wrote out the six deviations (tt, c), the grid ending at 3 ns left every early peak unchanged to the last digit, and from 3 ns on every deviation stayed within 9 uV of the 20 ns grid's, against early peaks of 29 to 100 mV. Two breakpoints now also put a time step on 101 ns and 601 ns. Before, the later window's first step fell anywhere from 601 to 602 ns, and where the later peak lies on the window's edge the figure read up to 0.9% low (ss_cold); it no longer depends on where the steps fall. The deck also solves with KLU ("Linear solver").

decay_ratio and the time of one run at each corner, `signoff sim signoff/frost-balun.toml kick --samples 0 -j 2`, c, on the shared machine (load 12 to 18 on 8 cores); analysis is the CPU time that the deck's `rusage time` prints, wall the run's own from its run folder. The middle column is a scratch copy with the 20 ns grid, the window-edge steps and KLU, which sets the new grid apart from the edges:

| corner | before: decay_ratio | analysis, wall | 20 ns grid, edge steps, KLU | analysis, wall | after: decay_ratio | analysis, wall |
|---|---|---|---|---|---|---|
| tt | 0.00356121 | 211.6 s, 218 s | 0.00356121 | 151.7 s, 157 s | 0.00356110 | 30.8 s, 36 s |
| ss_cold | 0.0103509 | 212.1 s, 219 s | 0.0104423 | 157.6 s, 163 s | 0.0104420 | 33.4 s, 39 s |
| ss_hot | 0.0202015 | 199.3 s, 205 s | 0.0203297 | 141.4 s, 146 s | 0.0203291 | 31.0 s, 36 s |
| ff_cold | 0.00307837 | 186.5 s, 192 s | 0.00308825 | 135.8 s, 141 s | 0.00308805 | 32.1 s, 37 s |
| ff_hot | 0.00259926 | 186.6 s, 192 s | 0.00260181 | 149.0 s, 154 s | 0.00260172 | 27.4 s, 33 s |

The shorter grid moves decay_ratio by at most 7 parts in 100,000 (ff_cold), one in the fifth printed digit. The steps on the window edges raise it by 0 to 0.9%, which is the later peak that the old steps missed. The worst corner still reads 0.020 at ss_hot. With the reference's start-up injector dead (the planted fault `startup_missing_kick`, a patched scratch copy of `circuit/reference.sp`), the bench gives the same figures at all five corners, and the five corners one after another at `-j 1` took 161 s of wall time with the extraction, against about 4.5 minutes a corner before.

## Corner crossings

Each block's benches were run at 16 crossings of the specification's ranges (slow and fast transistors at both supply ends and both temperatures, the passives opposite the transistors, sf, fs and tt), with `make crossings`, which runs `signoff sim bench/crossings.toml operating sparam noise tran kick startup biasstart --samples 0`. Every row holds at every crossing, first on the schematic with its estimates and again on the extracted core (the drawing of "Extracted capacitance of the first drawn core", about 13 minutes). The figures nearest their limits:

| row | schematic: five corners | schematic: worst crossing | extracted: five corners | extracted: worst crossing |
|---|---|---|---|---|
| noise figure | 4.87 dB, ss_hot | 4.71 dB, ss_hot_1v98_high | 5.11 dB, ss_hot | below ss_hot's |
| S11 | -7.77 dB, ss_hot | -7.99 dB, fs_hot_1v62_high | -8.18 dB, ss_hot | below ss_hot's |
| gain | 19.98 dB, ff_cold | 19.25 dB, ss_cold_1v62_low | 20.08 dB, ff_cold | 19.36 dB, ss_cold_1v62_low |
| amplitude imbalance | 0.254 dB, ss_hot | 0.258 dB, ff_hot_1v62_low | 0.307 dB, ss_hot | below ss_hot's |
| phase imbalance | 2.32 deg, ff_cold | 3.33 deg, ff_cold_1v62_high | 3.29 deg, ff_cold | 4.80 deg, ff_cold_1v62_high |
| mu | 1.46, ss_hot | 1.43, fs_hot_1v98_low | 1.49, ss_hot | 1.47, ss_hot_1v98_high |
| vb3 source headroom | 0.276 V, ss_hot | 0.241 V, fs_hot_1v62_high | 0.257 V, ss_hot | 0.218 V, fs_hot_1v62_high |
| kick decay_ratio | 0.016, ss_hot | 0.025, ff_hot_1v98_high | 0.020, ss_hot | 0.031, ff_hot_1v98_high |
| reference start-up ratio | 0.988 to 1.002 | 0.988 to 1.015 | 0.988 to 1.002 | 0.988 to 1.015 |
| startup_alive | 46.7 uA, ss_cold | 46.1 uA, ff_cold_1v62_high | 46.7 uA, ss_cold | 46.1 uA, ff_cold_1v62_high |

The phase imbalance at ff_cold_1v62_high (fast transistors, 1.62 V, -40 C, passives high) is the crossing with the least margin, 0.2 deg. CI runs only the specification's five corners, so the crossings are not gated and are run again by hand after a change to a block.

## The drawn core

`layout/lna_core.py` draws lna_core with klayout.db (`make gds`): a few device shapes (MOS rows, res_high_po legs, MIMs, taps, isolated p-wells and via stacks), each first passed through signoff's DRC and LVS on a small test cell, then the RF block (cs_stages, balancer and load) above the mirrors, joined by met3 tracks between met4 risers. `make layout` runs signoff's DRC (the KLayout deck and Magic's full rules), LVS and extraction on it (`signoff/core.toml`), and both pass; the core is 198.0 um by 322.6 um in its bounding box, 63,875 um2 (`make gds`, read with klayout.db). The schematic that LVS compares holds kit devices only: the estimated wire loads, gate resistances and well junctions left `cs_stages`, `balancer` and `load`, and every row is now simulated on the capacitance extraction of the core with the reference from its schematic.

What the drawing does for matching and noise:
- The RF block is a mirror image about its vertical axis: M1 and M2, M3 and M4 (each in its own isolated p-well in deep n-well, body tied to source), the two C_C side by side, outn and outp on met4 and met5 to pins on the top edge.
- M1 and M2 are seven rows of 30 fingers of 2 um, with every finger contacted at both ends. Neighbouring rows are mirrored so that they share a gate bus (8 buses, not 14), and no gate metal runs over the devices.
- The source and drain strips are staggered: each strip's mcons and met1 lie only under its own strap, and the drain li covers 0.6 um around the drain strap. The contacts sit 0.3 um from one end of the finger, so this adds drain resistance that the capacitance extraction does not carry. By hand, with the kit's 120 ohm/sq n+ diffusion, a 0.29 um drain and the current entering uniformly along each finger, it is about 47 ohm for each drain region of M1 and 0.45 ohm for its 105 in parallel, and about 142 ohm for each of M3's 3 um fingers' regions, 14 ohm for its ten. Each sits in series with a transistor's drain current, which it does not change, so its cost is the DC drop: 1.6 mV at M1, and 50 mV at M3 out of the 0.92 V between outp and d2 at tt (vds_m4 of the sparam bench, which does not see the drop).
- The R_D legs of both sides alternate in one row (n p n p n p n p) between two dummies shorted to vss, 1.77 um apart.
- Taps run beside every device row for Magic's latch-up rules, and vss is the only ground that taps the substrate.

## Extracted capacitance of the first drawn core

The first drawing passed DRC and LVS but failed three rows at ss_hot on the extraction (`signoff run signoff/frost-balun.toml`): noise figure 5.96 dB, S11 -5.56 dB and amplitude imbalance 0.56 dB, against 4.87 dB, -7.77 dB and 0.25 dB on the schematic with its estimates. The 30 mismatch samples gave 6.10 dB and -5.48 dB. The cause was the drawn capacitance on the RF nets, well above the estimates: for example 104 fF from g1 to vss (20 fF estimated), 122 fF from d1 to vss (15 fF) and 14 fF from outn to outp (none).

Copies of the extracted netlist with one capacitance removed at a time, simulated through the configuration's `extracted` key at ss_hot, showed where it cost. Removing g1 to vss took 0.56 dB off the noise figure, d1 to g1 0.44 dB, d1 to vss 0.27 dB and g2 to vss 0.24 dB; removing outn to outp took S11 from -5.56 to -6.29 dB. A test row of 30 fingers of 2 um, extracted alone, had 12.8 fF from drain to source, 10.7 fF from gate to source and substrate and 2.5 fF from drain to gate; staggering the source and drain met1 cut the first to 7.2 fF.

The fix was in two parts:
1. The RF block was redrawn for less capacitance: shared gate buses, staggered strips, no gate metal over the devices, C_B between M1 and M2, M3 and M4 straight above them, R_F at C_in's corner, the R_D legs spaced and the output buses apart. The drawn capacitance on the RF nets, in fF (`signoff extract signoff/core.toml lna_core`, summed by net pair):

| pair | first drawing | now |
|---|---|---|
| g1 to vss | 104.1 | 55.5 |
| d1 to g1 | 30.2 | 12.5 |
| d1 to vss | 121.6 | 52.1 |
| d2 to vss | 114.8 | 37.4 |
| g2 to vss | 103.4 | 50.8 |
| outn to outp | 13.9 | 2.5 |
| outn to vss | 21.7 | 20.4 |
| outp to vss | 17.6 | 18.0 |
| d1 to d2 | 11.5 | 0.8 |
| fb to vss | 3.8 | 15.3 |

2. The circuit was retuned on the extraction. Widening M3 and M4 took the noise figure at ss_hot from 6.28 dB (30 um) through 5.96 dB (40 um) to 5.66 dB (70 um) and 5.56 dB (100 um) on the first drawing, while the phase imbalance rose from 1.1 to 5.1 deg; 60 um in 3 um fingers was taken, with the vb3 replica in 3 um fingers to match. R_F of four legs (25.4 ohm) in place of six took S11 from -5.56 to -6.13 dB for 0.06 dB of noise figure. C_B's bottom plate moved to d1, where its substrate capacitance meets the low impedance of M3's source, not the gate of M2.

Outn needs a few fF more than outp to make up for M2's delay: drawing outn's capacitance below outp's during the redraw took the phase imbalance to 4.75 deg at ss_cold, and placing the outn bus below the outp bus brought it back to about 3 deg.

With both, every binding row passes on the extracted core at the five corners (`signoff run signoff/frost-balun.toml`): noise figure 5.11 dB and S11 -8.18 dB at ss_hot, 5.27 dB and -7.80 dB at worst over the 30 samples there, amplitude imbalance 0.31 dB (ss_hot) and phase imbalance 3.29 deg (ff_cold). The noise figure at tt is 3.92 dB, so the stretch row still holds.

## Gate resistance of the drawn core

`layout/lna_core.py` computes M1's and M2's whole gate resistance from the sizes it draws, with Magic's sky130A values (poly 48.2 ohm/sq, 152 ohm a poly contact, 9.3 ohm an mcon, 0.125 ohm/sq on met1 and met2, 0.047 ohm/sq on met3 and met4, 4.5 and 3.41 ohm a via): the fingers in parallel, each contacted at both ends (R_sh W / 12 L), the shared buses with their two contact rows, the feeder's vias and the route from the capacitor plate. `make gds` prints and writes them to `build/layout/lna_core.figures`: 0.936 ohm for M1 and 0.837 ohm for M2 on the drawing of commit 77fd85a (drawn layout). The first drawing gave 0.898 and 0.795 ohm; the contacts in groups ("Gate-bus contacts in groups") and the 1.8 um fingers ("Noise margin on the drawn core") moved them to the present figures.

The capacitance extraction carries no resistance, so the cost is kept as project rows, not in the netlist: `nf_gate_resistance` adds 0.13 dB for each ohm of M1's and M2's together to the noise row's figure at every corner and holds it to 5.5 dB (5.33 dB at ss_hot), and `gate_resistance` holds M1's to 1 ohm. The noise bench's post step reads the figures file. This was chosen over a resistor in the netlist because the extracted netlist is Magic's and must match the schematic that LVS compares, which can hold no such resistor. The rate is the larger of the design review's 0.13 dB per ohm and what a copy of the schematic gave at ss_hot with 1 ohm in series with one gate (`signoff sim ... noise --corner ss_hot`, no other estimates): 0.089 dB per ohm for M1's gate and 0.002 dB per ohm for M2's. The same copies moved S11 by 0.03 dB or less per ohm, inside its margin of 1.2 dB at ss_hot, so S11 carries no such row.

The architecture feeds M1's gate bus from both sides. The drawing feeds each gate bus from the inner end of its row only, by a 2.5 um feeder: feeding both ends and joining them with met4 added 9.8 fF from gate to vss on a test cell for about 0.1 ohm less, and 9.8 fF costs more noise figure than 0.1 ohm. Every finger is still contacted at both ends, and M1's whole gate resistance stays below 1 ohm.

## Resistance extraction: where the cost lies

On the resistance-and-capacitance extraction ("rc", `signoff/core.toml`) the drawn core gives at tt a least gain of 17.41 dB, 6.23 deg of phase imbalance, S11 of -8.59 dB, 6.40 mA and a noise figure of 6.87 dB, and 8.26 dB at ss_hot, against 20.62 dB, 2.96 deg, -11.12 dB, 7.61 mA, 3.92 dB and 5.11 dB on the capacitance extraction (`signoff sim signoff/frost-balun.toml sparam --corner tt --samples 0` and `noise`; design review, E2). This section finds which extracted resistances cost that, and whether each is in the drawing or made by the way Magic extracts it. Nothing in the circuit or the layout was changed.

**Method.** `signoff extract signoff/core.toml lna_core` writes Magic's rc netlist of the core (21,675 resistors for the drawing of this commit; each net's pieces are named NET__*). For each case a copy of that netlist was made with one net's resistance shorted: every node NET__* renamed NET, and the resistors left with both ends on one node removed (the capacitances all stay). A scratch copy of `layout/lna_core.cell.toml` names the copy with `extracted = "..."`, and a scratch copy of `signoff/core.toml` includes it (both under `build/scratch/`, not kept). Each figure comes from `signoff sim build/scratch/core_CASE.toml sparam --corner tt --samples 0` or `... noise --corner tt --samples 0` (`--corner ss_hot` where given), lna_core on rc with the named net shorted. "rc" is the unedited copy, which repeats the review's figures exactly. The noise figure is the bench's largest in band (nf_max_db), without the noise row's gate adder. Resistances are from Magic's netlist, with equal currents into each terminal of the group named (the resistance that the common signal of all the fingers sees).

| case (rc, with ... shorted) | Magic's resistance | supply current | gain, least | phase imbalance | amplitude imbalance | S11 | NF tt | NF ss_hot |
|---|---|---|---|---|---|---|---|---|
| nothing (rc) | | 6.40 mA | 17.41 dB | 6.23 deg | 0.29 dB | -8.59 dB | 6.87 dB | 8.26 dB |
| vss | 4.18 ohm from the pin to M1's and M2's 420 sources (5.75 to M1's alone) | 7.78 | 20.22 (+2.80) | 4.38 (-1.85) | 0.49 | -10.35 (-1.77) | 5.50 (-1.37) | 6.80 (-1.46) |
| vss at RF only (1 uF across each vss resistor, so the bias still sees them) | as above | 6.40 | 18.99 (+1.58) | 5.27 (-0.96) | 0.45 | -9.72 (-1.13) | 6.06 (-0.80) | 7.44 (-0.82) |
| g1 | 11.76 ohm from C_in's top plate to M1's 210 gates (largest resistor on the way 373 ohm, a finger's half) | 6.40 | 18.52 (+1.10) | 6.30 (+0.07) | 0.29 | -8.43 (+0.16) | 5.91 (-0.95) | 7.26 (-1.00) |
| g2 | 11.55 ohm from C_B's top plate to M2's 210 gates | 6.40 | 17.57 (+0.15) | 5.06 (-1.18) | 0.18 | -8.71 (-0.12) | 6.64 (-0.22) | 7.99 (-0.27) |
| g1 and g2 | | 6.40 | 18.46 (+1.05) | 5.11 (-1.12) | 0.18 | -8.63 (-0.04) | 5.69 (-1.17) | 6.99 (-1.27) |
| g1 and g2 buses as drawn (see below; 3.52 and 3.68 ohm) | | 6.40 | 18.35 (+0.94) | 5.45 (-0.78) | 0.22 | -8.72 (-0.13) | 6.06 (-0.81) | 7.39 (-0.87) |
| rfin | 2.92 ohm, one resistor from the pin to C_in's bottom plate | 6.40 | 17.67 (+0.26) | 6.23 (0.00) | 0.29 | -8.86 (-0.28) | 6.61 (-0.26) | 7.98 (-0.27) |
| d1 | 9.33 ohm from M1's drains to M3's sources; 2.91 ohm from M1's drains to C_B | 6.45 | 18.09 (+0.68) | 6.83 (+0.59) | 1.30 | -8.84 (-0.25) | 6.84 (-0.03) | |
| d2 | 9.33 ohm from M2's drains to M4's sources | 6.45 | 17.54 (+0.13) | 4.46 (-1.78) | 1.45 | -8.60 (-0.01) | 6.82 (-0.05) | |
| d1 and d2 | | 6.51 | 18.15 (+0.74) | 5.04 (-1.19) | 0.16 | -8.88 (-0.29) | 6.79 (-0.07) | 8.21 (-0.05) |
| g3 | 20.35 ohm from C_C3's top plate to M3's 20 gates | 6.40 | 17.25 (-0.16) | 9.05 (+2.82) | 0.28 | -8.54 | 6.79 (-0.07) | |
| g4 | 20.39 ohm from C_C4 to M4's gates | 6.40 | 17.41 (0.00) | 3.60 (-2.63) | 0.25 | -8.66 | 6.87 (0.00) | |
| g3 and g4 | | 6.40 | 17.25 (-0.16) | 6.42 (+0.19) | 0.23 | -8.62 | 6.79 (-0.07) | |
| outp | 21.85 ohm from the pin to M4's drains (22.76 from the R_D legs) | 6.41 | 17.41 (0.00) | 4.76 (-1.47) | 0.50 | -8.66 | 6.85 (-0.01) | |
| outn | 21.85 ohm from the pin to M3's drains | 6.41 | 17.43 (+0.02) | 7.76 (+1.53) | 0.26 | -8.71 | 6.90 (+0.03) | |
| outp and outn | | 6.42 | 17.43 (+0.02) | 6.29 (+0.06) | 0.25 | -8.79 | 6.89 (+0.02) | |
| tapp | 1.48 ohm from the pin to the R_D legs | 6.40 | 17.37 (-0.04) | 6.00 (-0.23) | 0.21 | -8.60 | 6.86 (0.00) | |
| tapn | 1.48 ohm | 6.40 | 17.38 (-0.04) | 6.45 (+0.22) | 0.37 | -8.61 | 6.87 (0.00) | |
| tapp and tapn | | 6.40 | 17.33 (-0.08) | 6.22 (-0.01) | 0.29 | -8.62 | 6.87 (0.00) | |
| fb | 4.91 ohm from the pin to the R_F legs | 6.40 | 17.50 (+0.08) | 6.25 (+0.02) | 0.30 | -8.16 (+0.42) | 6.83 (-0.03) | |
| vb1 | | 6.40 | 17.50 (+0.09) | 6.25 (+0.02) | 0.30 | -8.14 (+0.44) | 6.83 (-0.04) | |
| vb2, vb3, vdd (each alone) | | 6.40 to 6.41 | 17.41 to 17.43 | 6.23 | 0.29 to 0.30 | -8.59 | 6.86 to 6.87 | |
| every RF net (rfin, fb, g1 to g4, d1, d2, outp, outn, tapp, tapn), not vss | | 6.52 | 18.65 (+1.23) | 4.27 (-1.97) | 0.19 | -9.18 (-0.60) | 5.26 (-1.60) | 6.56 (-1.70) |
| every RF net and vss | | 8.02 | 20.82 (+3.41) | 2.79 (-3.45) | 0.16 | -12.15 (-3.56) | 3.84 (-3.03) | |
| every net | none left | 7.61 | 20.62 (+3.20) | 2.96 (-3.27) | 0.15 | -11.12 (-2.53) | 3.92 (-2.95) | 5.11 (-3.15) |

With every net shorted the rc netlist gives the capacitance extraction's figures to the last printed digit, so the whole difference is resistance. Three nets carry most of it: vss (1.46 dB of NF at ss_hot, 2.8 dB of gain, 1.9 deg), g1 (1.00 dB, 1.1 dB) and, well behind, rfin and g2 (0.27 dB each; g2 also 1.2 deg). d1 and d2 together cost 0.74 dB of gain and 1.2 deg but no noise. The single-side cases (d1, d2, g3, g4, outp, outn) move the imbalance both ways by up to 2.8 deg, because shorting one side unbalances a pair that the drawing matches; matched, g3 and g4, the outputs and the taps cost almost nothing. The vss rows split the vss cost: held at the bias that the resistance gives (6.40 mA at tt) and shorted at RF only, vss costs 0.82 dB of NF at ss_hot, 1.6 dB of gain and 1.0 deg through the resistance in the RF return itself; the other 0.64 dB, 1.2 dB and 0.9 deg are the 16% current loss of E1. fb and vb1 are the ends of the secondary, in series with it and R_F, and their resistance (4.9 ohm on fb) helps S11 by 0.4 dB on rc. The mirrors' own wiring takes some current too: with every RF net and vss shorted the current is 8.02 mA, 5% above the capacitance extraction's.

**Physical or artefact.** Each large resistance was traced in Magic's resistance network (`flat.res.ext` in signoff's extraction folder, which gives each node's place; the simulated netlist is the same network with its inner nodes eliminated, and gives the same resistance between terminals to four figures) and counted by hand from `layout/lna_core.py` with the kit's sheet resistances (poly 48.2 ohm/sq, li 12.8, met1 and met2 0.125, met3 and met4 0.047, met5 0.029 ohm/sq; licon 152 ohm on poly and 185 ohm on n+ diffusion a cut, mcon 9.3, via 4.5, via2 and via3 3.41 ohm).
- g1 and g2, mostly an artefact. Of g1's 11.76 ohm, 8.96 ohm lies in 220 resistors of 31.65 ohm, which is 48.2 ohm/sq over one finger pitch (0.44 um) of the 0.67 um poly bus between two rows, and 1.00 ohm in 16 of 15.83 ohm (half a pitch). Magic lumps each bus's contacts (two rows of 38 licons and 36 mcons, with the li and the 0.59 um met1 that run the whole 12.9 um bus) into one resistor of 3.62 ohm from the feeder to a single node at the middle of the bus, so the gate current runs up to 6.5 um along the poly to the end fingers. In the drawing every finger ends within 0.5 um of a licon row (the two rows are 2.0 ohm in parallel), and the met1 over the bus carries the current at 0.093 ohm a pitch. The rest is 0.96 ohm in the fingers (416 halves of 372.7 ohm, 48.2 ohm/sq over 1.16 um by 0.15 um: Magic takes each finger's gate at its middle, which gives a quarter of the finger's resistance where a finger contacted at both ends has a twelfth) and 0.8 ohm of contacts and route. The hand count of the whole gate is 0.90 ohm (0.80 ohm for M2), which `make gds` prints. With the bus resistors of M1 and M2 in the netlist set to the met1 bus's value (0.125 ohm/sq over their length, 0.59 um wide; the fingers and the lumped contact left as Magic has them), g1 becomes 3.52 ohm and g2 3.68 ohm, and the noise figure 6.06 dB at tt and 7.39 dB at ss_hot: 0.87 of g1 and g2's 1.27 dB at ss_hot was the lumped bus. What is left (3.5 ohm) is still about three times the hand count, because of the lumped fingers and contacts. The netlist's fingers carry their own poly, so an adder on rc for the fingers' poly (0.598 ohm a device, as first set up) counted the fingers a second time. The noise rows on rc therefore take the bench's noise figure with nothing added.
- M3's and M4's gates (g3, g4), an artefact of the same kind but cheap: 12.0 of the 20.35 ohm is the fingers' 36 halves of 533 ohm (3 um fingers taken at their middle), where a twelfth of each finger gives about 4 ohm for the twenty; Magic resolves these buses' single contact rows cut by cut. Matched, they cost 0.07 dB.
- vss, physical. The resistance from the pin to M1's and M2's sources lies in the route, not at the fingers: in Magic's network 2.17 ohm from each array's 2 um met3 source collector (from the foot of the rows) to the RF block's vss stub, then 1.76 ohm across the gap and into the mirrors' riser and 0.84 ohm down to the pin, and about 0.6 ohm in the 105 source strips of each array (65.7 ohm a strip: five licons on the diffusion, the li to the strap's one mcon, a via). By hand: the collector, 2 um of met3 over about 63 um, is 1.48 ohm and the rail to the axis 0.67 ohm (2.15, against Magic's 2.17); the 5 um met3 track across the gap is 1.29 ohm; so the whole is physical, as E1 found. The E1 fix (the replica's source tied to the RF sources, the return on wide met4 and met5) removes the 0.64 dB of current loss; the 0.82 dB of RF return needs the return itself to be low.
- rfin, physical. Magic's single 2.92 ohm resistor is the met5 route from the pin at the top edge down the block's right edge to C_in: 1.6 um of met5 over 115 um and 22 um, 86 squares, 2.5 ohm, and the stack to met3. C_in's plate adds nothing (0.047 ohm/sq fed along one edge).
- d1 and d2, physical. Of the 9.33 ohm from M1's drains to M3's sources, about 1.9 ohm is M1's 105 drain strips (198.8 ohm each: the drain strip's single licon of 185 ohm, its mcon and via, since the drain's li and licon cover only 0.6 um around its strap) and about 6.4 ohm is M3's ten source strips (61.4 ohm each, plus 2.9 ohm of diffusion). By hand a 3 um source strip is 23 ohm of licons (eight cuts), 39 ohm of li carrying the current collected along the strip to the strap's one mcon (12.8 ohm/sq, 0.17 um wide, 2.4 um and 0.6 um either side), 9.3 ohm of mcon and 4.5 ohm of via, 76 ohm in all, so Magic is if anything low. The part at M1's drains is in series with M1's output current and costs little; the part at M3's sources degenerates M3, which raises the impedance at d1 and d2 and costs the gain and the phase.
- outp and outn, physical, and free. 20.2 of their 21.85 ohm is M3's and M4's ten drain strips, each with one licon (198.8 ohm), in series with the drain current of a common-gate device; matched, they cost 0.02 dB.
- Magic's lumping of a finger's source or drain at one point does not make a large cost here: the diffusion resistors it adds are 8.7 ohm (2 um fingers) and 5.8 ohm (3 um) a terminal, 120 ohm/sq across half a strip, against 47 and 142 ohm by hand along the strip, and they sit in series with a device's own current.

**Noise at 5 GHz on rc, ss_hot** (`signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`, each element's share of F - 1 from the bench's `noise_5g.txt` through the mended `noise_ranking`, grouped by the net each extracted resistor lies on and by the gate net of each MOS finger). The shares add up to F - 1 = 5.697, which is the 8.26 dB of nf.txt; before the mend the listing kept 681 of its 22,346 elements and added up to 4.745.

| group | rc | rc, vss shorted | rc, g1 shorted | every net shorted |
|---|---|---|---|---|
| M1 fingers (gate g1) | 1.613 | 1.347 | 1.215 | 0.889 |
| M2 fingers (gate g2) | 1.459 | 0.961 | 1.160 | 0.631 |
| M3 fingers (gate g3) | 0.892 | 0.413 | 0.714 | 0.327 |
| M4 fingers (gate g4) | 0.063 | 0.026 | 0.048 | 0.007 |
| R_D bodies, outp and outn sides | 0.197, 0.185 | 0.101, 0.112 | 0.154, 0.145 | 0.074, 0.090 |
| extracted wire on vss | 0.290 | none | 0.245 | none |
| extracted wire on g1 | 0.265 | 0.277 | none | none |
| extracted wire on g2, g3, d1, rfin, d2 | 0.134, 0.112, 0.097, 0.072, 0.016 | 0.095, 0.055, 0.055, 0.072, 0.008 | 0.105, 0.091, 0.078, 0.072, 0.013 | none |
| L_g loss, L2 loss | 0.107, 0.032 | 0.107, 0.036 | 0.107, 0.034 | 0.107, 0.036 |
| R_D heads, R_F heads and bodies | 0.056, 0.036 | 0.031, 0.041 | 0.044, 0.039 | 0.024, 0.042 |
| F - 1 | 5.697 | 3.784 | 4.324 | 2.240 |

The wires make about 1.0 of F - 1 themselves; the rest is the devices' noise reaching the output more strongly. Shorting vss takes M2's share from 1.46 to 0.96 and M3's from 0.89 to 0.41: the source resistance of M1 and M2 and the lower current raise the impedance at d1, so M2's and M3's noise reaches the outputs less divided.

**Budgets.** From these costs, each RF net gets a budget that keeps its cost small, judged on rc once the bus artefact is mended, or counted by hand where Magic lumps. The last column is the measured cost of one ohm, from the table above:

| net | now (Magic) | by hand | budget | measured rate |
|---|---|---|---|---|
| rfin | 2.92 ohm | 2.5 ohm | 0.5 ohm | 0.09 dB of NF and gain an ohm at ss_hot and tt |
| g1 | 11.76 ohm | 0.90 ohm | 1.0 ohm whole, by hand or from a netlist without lumped buses (D3) | 0.085 dB of NF an ohm at ss_hot |
| g2 | 11.55 ohm | 0.80 ohm | 2 ohm | 0.023 dB of NF and 0.10 deg an ohm |
| d1, d2 | 9.33 ohm each, M1 drains to M3 sources | about 11 ohm | 3 ohm each, matched within 0.5 ohm | together 0.08 dB of gain and 0.13 deg an ohm; one side alone 0.12 dB of amplitude and 0.19 deg an ohm |
| outp, outn | 21.85 ohm each | about 36 ohm with the drain diffusion | none for cost; matched within 2 ohm | matched, none; one side 0.07 deg an ohm |
| tapp, tapn | 1.48 ohm each | not counted | 0.5 ohm each, matched within 0.2 ohm (G3: 0.24 dB an ohm in the -12 dB step) | 0.15 deg an ohm of mismatch |
| vss | 4.18 ohm, pin to M1's and M2's sources | about 4 ohm | 0.5 ohm from M1's and M2's sources to the pin, with the bias made independent of it (E1) | at RF 0.20 dB of NF and 0.38 dB of gain an ohm at fixed bias |

Met together, these budgets would cost about 0.05 + 0.09 + 0.05 + 0.1 dB of NF at ss_hot, about 0.3 dB, against the 3.15 dB that the present drawing's resistance costs on rc.

**The gate buses corrected.** While Magic lumped the gate buses, `signoff/lna_gatefix.toml` stood in for the noise rows on rc; since the contacts are drawn in groups ("Gate-bus contacts in groups" below) the module corrects the fingers only, and this paragraph describes its first form. `make gatefix` runs `signoff extract signoff/core.toml lna_core` and then `frost_balun/gatefix.py`. The module changes only M1's and M2's gate nets (g1, xstages_g2). It set each poly-bus piece to the value of the met1 over the same length (220 pieces of 31.65 ohm and 16 of 15.83 ohm a net, each to 0.093 or 0.047 ohm). It also scales each finger's two halves so that the finger gives a twelfth of its resistance, not a quarter (420 halves of 372.7 or 404.4 ohm a net, each to about a third). The lumped contact resistor and everything else stay as Magic has them. The module has to read Magic's own network as well, from signoff's extraction folder (`build/signoff/core.extract.lna_core/cells/lna_core/rc/flat.spice`): the netlist that signoff writes has the bus nodes eliminated (star to mesh), so the bus pieces are not in it. The module first checks that eliminating the same nodes of Magic's network gives that netlist's resistors on each gate net. It then writes the corrected network, reduced the same way, to `build/extracted/lna_core_gatefix.spice`, which the configuration simulates through the cell's `extracted` key. The whole gate, from the capacitor's top plate to all the fingers with equal currents, falls from 11.76 to 1.16 ohm on g1 and from 11.56 to 0.95 ohm on g2, against 0.90 and 0.80 ohm by hand. The rest is the lumped contact row. The noise figure, largest in band (nf_max_db, without the gate adder):

| view | command | tt | ss_hot |
|---|---|---|---|
| rc | `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0` (and `--corner tt`) | 5.77 dB | 7.10 dB |
| rc, gate buses corrected | `make gatefix`, then `signoff sim signoff/lna_gatefix.toml noise --corner ss_hot --samples 0` (and `--corner tt`) | 4.70 dB | 5.94 dB |
| c | `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0` (and `--corner tt`) | 4.02 dB | 5.23 dB |

With the correction, the noise figure at ss_hot falls by 1.16 dB, near the 1.27 dB that shorting g1 and g2 gave. Out of the 5.94 dB, F - 1 at 5 GHz is 2.93 (4.13 on rc, 2.34 on c). Grouped by net from `noise_5g.txt`: M1's fingers 1.05 (rc 1.36, c 0.94), M2's 0.77 (1.05, 0.66), M3's 0.36 (0.49, 0.34), the R_D bodies 0.22 (0.28, 0.19), L_g 0.11, wire on vss 0.11 (0.15), d1 0.05, g3 0.05, rfin 0.03, g1 0.03 (0.26) and g2 0.01 (0.11). The 0.7 dB left above c is the physical wiring of vss, d1, g3 and rfin, plus the devices' noise that reaches the outputs more strongly through it. At the five corners (`signoff run signoff/lna_gatefix.toml`, 87 s with `-j 2`, DRC and LVS of the drawn core included) nf reads 4.70, 4.63, 5.94, 3.36 and 4.59 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot). The nf row (5.5 dB) and the nf_margin row (5.2 dB) therefore fail at ss_hot only.

## Supply-current spread on the drawn core

The supply-current spread row (sigma over mean at most 2%, 100 samples at tt) gives 2.76% on the extracted core, against 1.86% on the schematic, and stays pending. The extraction writes each finger as its own device, and the kit gives each its own mismatch: 31 separate fingers of 2 um carrying 0.5 mA spread their gate voltage by 1.82 to 1.86 mV over 100 samples, against 1.50 mV for one device of 62 um in 31 fingers (a scratch deck through `signoff sim --samples 100` at tt). On the extraction vb1 spreads by 2.2 mV, against 1.5 mV on the schematic, and the supply current follows vb1 (correlation 0.97). Three attempts, each on a copy of the extracted netlist and its schematic (`signoff sim signoff/frost-balun.toml operating --corner tt --samples 100`):
1. As drawn, 31 replica fingers: 2.76%.
2. The replica's area doubled at the same current (4 um fingers): 2.09%. The replica's gate voltage is most of the spread, and twice its area is still not enough; at M1's current density twice the area draws 0.52 mA more, which puts the power at about 14.6 mW.
3. 39 replica fingers with the replica's PMOS source widened to match: 2.13%, at 14.28 mW of power at tt, over the 14 mW limit.

The power row leaves 0.30 mW (13.70 mW at tt), which buys about 0.17 mA, so the row is out of reach with this bias while the replica sets vb1 directly. A bias that senses the branch current (for example the output common mode against a scaled R_D) would take the replica out of the spread, at the cost of a loop to keep stable.

The row carries the three attempts as its `out_of_reach` records in `signoff/frost-balun.toml` and stays in `signoff/pending` with its best figure that meets the power limit, 2.76% at 13.70 mW.

## The vss return and the replica's sense tie

The first drawing returned M1 and M2 through 2 um met3 collectors, a met3 rail under C_in, a 5 um met3 track across the gap and the mirrors' 5 um met4 rail down to a vss pin at the bottom left corner, while the M1 replica's source went straight to that rail near the pin. On the resistance-and-capacitance extraction (rc) the sources of M1 and M2 sat at 24.4 mV and the replica's at 7.4 mV, so the branch current fell 16%: 6.40 mA at tt against 7.61 mA on the capacitance extraction (c).

The return is now drawn as two parts:
- Each source collector (3.7 um of met3 across the middle of the rows, with met4 and met5 on it) drops into a 9.6 um column of met3, met4 and met5 beside C_in, down to the RF block's bottom edge, 3.8 mA each. The column's met5 breaks for 6.4 um round rfin's crossing on the M2 side, and the M1 side is drawn the same for symmetry.
- Both columns land on one met5 sheet, 93 um wide, that runs across the gap and down over the mirrors to the vss pin, now on met5 at the bottom edge below the RF block. The mirrors' met4 rail joins the sheet at the bottom edge, so only the mirrors' own currents flow in it.

By hand, a column is 0.09 ohm (0.0128 ohm/sq over 7 squares) and the sheet about 0.05 ohm, about 0.7 mV at 7.6 mA, with about 0.3 mV more in the collectors and their via2 rows.

The replica's source and p-tap no longer touch the mirrors' row tap. A sense tie, which carries only the replica branch's 0.5 mA, runs from the replica's tap up an 8 um met5 track beside the sheet and along a 6.4 um met3 track in the gap to the middle of the sheet between the two columns, where the returns of M1 and M2 meet. A drop in the return therefore moves the replica with M1 and M2.

Results (`make gds`, then `signoff sim ... --samples 0`):

| figure | before | now | command, corner, view |
|---|---|---|---|
| supply current | 6.40 mA | 7.68 mA | `signoff sim signoff/lna_rc.toml sparam --corner tt`, rc |
| supply current | 7.61 mA | 7.61 mA (7.6087) | `signoff sim signoff/frost-balun.toml sparam --corner tt`, c |
| rc over c | -15.9% | +0.96% | the two above |
| M1 and M2 source terminals | 24.4 mV | 3.8 mV | operating point of the sparam deck at tt, rc |
| replica source terminals | 7.4 mV | 2.7 mV | the same |
| M1 and M2 source metal, above the vss pin | | about 1.5 mV | the same, at the first metal node past each finger's contact and li |
| gain, least | 17.41 dB | 19.72 dB | `signoff/lna_rc.toml sparam --corner tt`, rc |
| S11, largest | -8.59 dB | -10.14 dB | the same |
| amplitude imbalance | 0.29 dB | 0.44 dB | the same |
| phase imbalance | 6.23 deg | 4.81 deg | the same |
| noise figure, largest | 8.26 dB | 7.19 dB | `signoff/lna_rc.toml noise --corner ss_hot`, rc |
| noise figure, largest | 5.11 dB | 5.15 dB | `signoff/frost-balun.toml noise --corner ss_hot`, c |
| S11, largest | -8.18 dB | -8.04 dB | `signoff/frost-balun.toml sparam --corner ss_hot`, c |

The 2.3 mV between each finger's source terminal and the metal is the finger's own contact and li, which Magic lumps at one point; the replica's fingers carry about the same current each, so it cancels in the bias. The c view lost 0.04 dB of noise figure and 0.14 dB of S11 at ss_hot to the return's capacitance (`signoff extract signoff/frost-balun.toml lna_core`, summed by net pair): g1 to vss 2.4 fF more, d1 and d2 2.5 fF, rfin 3.0 fF and fb 2.4 fF.

Failures met on the way:
- Against the first drawing, a 7.2 um source collector (18 via2 to each row's strap) added 3.9 fF to g1 and 4.7 fF to d1, and a 3.7 um one 2.4 and 2.5 fF (`signoff extract` of each), while the source terminals sat at 3.81 and 3.74 mV (the operating point at tt on rc). It is 3.7 um now.
- With a 4 um met5 sense track and a 5 um met3 run across the gap, the tie dropped about 0.8 mV and the supply current read 1.5% over the c view (7.72 against 7.61 mA at tt); the 8 um and 6.4 um tracks bring it to 0.96%.

Moving the tie to the pin does not show in the supply current. The deliberate test bug `tests/faults/replica_tie_at_pin.patch` ties the replica's source to the vss strip on the bottom edge beside the pin; it passes DRC and LVS and gives 7.61 mA at tt on rc (`signoff sim signoff/lna_rc.toml sparam --corner tt` on a patched copy after `make gds`), inside the supply_current row's 7.46 to 7.76 mA. With the sources within about 1.5 mV of the pin, the tie can move the branch current by only about 1%, so the row cannot catch this fault. It is planted in `signoff/core.toml` all the same, as `replica_tie_at_pin` against the supply_current row, and stands in `signoff/pending` as a listed miss: the fault is real in the drawing, and the return that hides it is the design's, which is not to be made worse so that the fault shows.

## Resistance of the signal path on the rc extraction

Where the extracted wire noise sits (`signoff sim signoff/lna_rc.toml noise --corner ss_hot`, rc, each extracted resistor's share of F - 1 at 5 GHz from `noise_5g.txt`, grouped by net and by value, after the return and the rfin route below):

| net | resistors under 1 ohm | 1 to 30 ohm | over 30 ohm | total |
|---|---|---|---|---|
| g1 | 0.007 | 0.016 | 0.236 | 0.259 |
| vss | 0.009 | 0.006 | 0.129 | 0.145 |
| g2 | 0.001 | 0.004 | 0.099 | 0.104 |
| g3 | 0.000 | 0.011 | 0.054 | 0.065 |
| d1 | 0.006 | 0.002 | 0.055 | 0.063 |
| rfin | 0.000 | 0.032 | 0.000 | 0.032 |

The resistors over 30 ohm are each finger's own li, contacts and poly, which Magic lumps at one point of the finger; the metal routes of g1, g2, d1 and d2 (under 1 ohm) make less than 0.01 of F - 1 each, so widening them buys almost nothing on this extraction. F - 1 was 4.24 in all, with M1's fingers 1.41, M2's 1.06 and M3's 0.50.

Each change, measured with `make gds` and `signoff sim ... --samples 0` (rc: `signoff/core.toml`, c: `signoff/frost-balun.toml`):

| drawing | rc tt gain | rc tt S11 | rc tt amplitude, phase | rc ss_hot NF | c ss_hot S11 | c ss_hot NF |
|---|---|---|---|---|---|---|
| the vss return and sense tie | 19.72 dB | -10.14 dB | 0.44 dB, 4.81 deg | 7.19 dB | -8.04 dB | 5.15 dB |
| R_F's legs with their own heads | 19.74 dB | -10.10 dB | 0.44 dB, 4.82 deg | 7.19 dB | -7.98 dB | 5.16 dB |
| rfin 6 um up the edge, 3.2 um across | 19.87 dB | -10.44 dB | 0.44 dB, 4.82 deg | 7.06 dB | -7.94 dB | 5.19 dB |
| tapn and tapp as mirror images | 19.89 dB | -10.42 dB | 0.45 dB, 4.85 deg | 7.06 dB | -7.93 dB | 5.20 dB |

R_F's legs shared their heads (fb, g1, fb, g1, fb), so a middle head's contacts served two legs while the kit's model gives each leg two heads of its own, and the drawn value was above the 25.4 ohm that every simulation used. Each leg now has its own two heads (four on g1, four on fb, one npc, rpm and psdm box over the column), which added 1.6 fF to g1 and 2.1 fF from fb to g1 (`signoff extract signoff/frost-balun.toml lna_core`) and cost the c view 0.06 dB of S11 at ss_hot.

rfin ran 1.6 um wide for 115 um up the block's edge on met5 (about 2.1 ohm); at 6 um it is about 0.55 ohm. Its share of F - 1 fell from 0.072 to 0.032 on rc. It added 4.2 fF from rfin to vss, which cost the c view 0.036 dB of noise figure at ss_hot while it gained 0.14 dB on rc.

The drawing as it now stands, nominal at the five corners (`signoff sim signoff/lna_rc.toml sparam --samples 0` and `noise --samples 0`, rc; the same on `signoff/frost-balun.toml`, c):

| corner | view | supply current | gain, least | S11, largest | amplitude | phase | mu | NF, largest | NF with gate adder |
|---|---|---|---|---|---|---|---|---|---|
| tt | rc | 7.68 mA | 19.89 dB | -10.42 dB | 0.45 dB | 4.85 deg | 1.82 | 5.73 dB | 5.88 dB |
| ss_cold | rc | 5.29 mA | 18.56 dB | -9.35 dB | 0.45 dB | 5.51 deg | 1.78 | 5.66 dB | 5.81 dB |
| ss_hot | rc | 7.38 mA | 19.34 dB | -8.99 dB | 0.62 dB | 5.21 deg | 1.72 | 7.06 dB | 7.21 dB |
| ff_cold | rc | 8.12 mA | 19.36 dB | -11.99 dB | 0.36 dB | 5.10 deg | 1.97 | 4.25 dB | 4.41 dB |
| ff_hot | rc | 11.01 mA | 19.87 dB | -11.47 dB | 0.52 dB | 4.79 deg | 1.91 | 5.61 dB | 5.77 dB |
| tt | c | 7.61 mA | 20.65 dB | -11.38 dB | 0.15 dB | 2.99 deg | 1.56 | 3.99 dB | 4.21 dB |
| ss_cold | c | 5.24 mA | 20.34 dB | -8.14 dB | 0.15 dB | 3.19 deg | 1.55 | 3.96 dB | 4.18 dB |
| ss_hot | c | 7.29 mA | 21.13 dB | -7.93 dB | 0.31 dB | 2.93 deg | 1.49 | 5.20 dB | 5.42 dB |
| ff_cold | c | 8.10 mA | 20.10 dB | -14.03 dB | 0.07 dB | 3.32 deg | 1.61 | 2.72 dB | 2.94 dB |
| ff_hot | c | 10.92 mA | 20.58 dB | -13.28 dB | 0.21 dB | 3.10 deg | 1.56 | 3.84 dB | 4.06 dB |

On rc the phase imbalance fell from 6.2 to 7.0 deg to 4.8 to 5.5 deg and the noise figure by about 1.1 dB, but the amplitude imbalance rose from 0.15 to 0.49 dB to 0.36 to 0.62 dB: it came with the vss return and the sense tie (0.29 to 0.44 dB at tt), when the branch current rose 20%, and it now misses the 0.5 dB limit at ss_hot and ff_hot on rc. The c view is unchanged there. The cause is not found. A g3 route widened from 1.2 to 2.8 um (about 0.9 ohm less, which brings it near g4's) made it worse, 0.642 dB and 5.28 deg at ss_hot on rc, and was not kept. Two scratch copies at ss_hot on rc: R_S lengthened so that the branch current fell to 6.15 mA gave 0.575 dB (the first drawing gave 0.493 dB at 6.26 mA), so the current explains about 0.05 dB and the drawing the rest; a return sheet narrowed to a 10 um stem, about 0.4 ohm shared by M1 and M2, gave 0.623 dB (that copy left the mirrors' rail off the sheet and failed LVS, so it is only a pointer), so the shared return is likely not it. On c the noise figure at tt is 3.99 dB against the stretch row's 4 dB.

## Gate-bus contacts in groups

Magic lumped each of M1's and M2's gate buses into one contact node at the bus's middle (above, "Physical or artefact"), because each bus's two contact rows are unbroken rows of cuts under one li and one met1 strip. The rows are now drawn in groups of four cuts, with one cut left out between groups (`GATE_GROUP` in `layout/lna_core.py`; 31 licons and 29 mcons in each row of a bus, against 38 and 36). Magic then gives each group its own node on the poly bus, joined by the li and met1 over it, which is how the drawing carries the current. Every finger end stays within about 0.6 um of a licon. The hand count, which takes the cuts as drawn, rises from 0.898 to 0.963 ohm for M1 and from 0.795 to 0.860 ohm for M2 (`make gds`), and M1's stays under the gate_resistance row's 1 ohm.

In Magic's network (`make gatefix`, which prints it) the whole gate from the capacitor's top plate to the 210 fingers, with equal currents, falls from 11.76 to 1.99 ohm on g1 and from 11.56 to 1.79 ohm on g2. What is left of the artefact is the fingers, each taken at its middle (a quarter of its resistance, where a finger contacted at both ends gives a twelfth): `frost_balun/gatefix.py` now corrects only those, and brings g1 to 1.39 ohm and g2 to 1.19 ohm. The rest of the difference from the hand count (about 0.4 ohm on g1) was not traced.

Nominal at the five corners with the grouped contacts (`signoff sim signoff/lna_rc.toml sparam noise --samples 0 -j 2`, rc; the c view does not see resistance and did not move: `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0` gives 5.23 dB, 5.47 dB with the gate adder of the new hand count):

| corner | view | supply current | gain, least | S11, largest | amplitude | phase | mu | NF, largest |
|---|---|---|---|---|---|---|---|---|
| tt | rc | 7.67 mA | 20.19 dB | -10.95 dB | 0.35 dB | 3.94 deg | 1.73 | 4.79 dB |
| ss_cold | rc | 5.29 mA | 19.82 dB | -8.56 dB | 0.34 dB | 4.61 deg | 1.70 | 4.72 dB |
| ss_hot | rc | 7.37 mA | 20.59 dB | -8.41 dB | 0.49 dB | 4.27 deg | 1.64 | 6.03 dB |
| ff_cold | rc | 8.12 mA | 19.63 dB | -13.42 dB | 0.27 dB | 4.03 deg | 1.85 | 3.43 dB |
| ff_hot | rc | 10.91 mA | 20.11 dB | -12.77 dB | 0.41 dB | 3.74 deg | 1.78 | 4.68 dB |

The amplitude and phase imbalance now hold on rc at every corner (0.494 dB at ss_hot is the nearest, against 0.5 dB), so the unmatched gate buses were what raised them: the two buses are mirror images, but the lumped node's place on each was not. The noise figure at ss_hot fell from 7.06 to 6.03 dB on rc, and the fingers' correction (`signoff sim signoff/lna_gatefix.toml noise --corner ss_hot --samples 0`) takes it only to 5.97 dB. The 0.8 dB left above the c view is physical. F - 1 at 5 GHz is 3.013 on rc against 2.337 on c (`noise_5g.txt` of the two ss_hot runs, grouped by net with a scratch script over `noise_ranking`): M1's fingers 1.073 (c 0.940), M2's 0.788 (0.660), M3's 0.365 (0.343), the R_D bodies 0.225 (0.190), and the extracted wire on vss 0.114, d1 0.049, g3 0.048, g1 0.045, rfin 0.032, g2 0.013, vb1 0.010, fb 0.009 and d2 0.007.

## The tap buses and room for the gain step

The tap buses were a near bus for all tapn legs and a far one for all tapp legs, so tapp's links were 3.5 um longer. They are now mirror images: in each half the legs of that half's outer side (tapn on the left, tapp on the right) take the near met2 bus and the others the far one, and the two nets cross on the axis, tapn on met2 and tapp through met3, which is the one place the two differ. Both tap pins rise from the near bus. On rc this moved the amplitude imbalance at tt from 0.443 to 0.451 dB and the phase from 4.82 to 4.85 deg (table above).

Above M3 and above M4 the drawing keeps room for a second row of 20 fingers of 3 um in the same isolated p-well (the twins of a later gain step share M3's or M4's source, so they can share its well and body tie): 5 um above each ring, across the ring's width, free on every layer below met4. An 8 um met3 way runs from that room up beside the R_D row and across to the near tap bus of the same side (tapn for M3, tapp for M4). `layout/lna_core.py` stops with a message if anything is drawn in the room or the way. outn's and outp's met4 risers pass over the room; the twins' drains would run under them on met3. The twins' own C_C is not provided for; the gain step plans one per device, which needs room beside C_C3 and C_C4.

## Wiring attempts on the rc extraction

Three changes to the drawn wiring, each kept (doc/attempts, nf_rc_wiring_1.md to nf_rc_wiring_3.md; each records its commands and figures on both views):
1. M3's and M4's source strips (d1 and d2) have their mcons and met1 along the strip, except under the drains' strap, where before one mcon under the sources' strap took the whole strip's current through li. d1 from M1's drains to M3's sources fell from 9.33 to 6.41 ohm in Magic's network. The drain-source metal capacitance rose by 0.36 fF (1.34 fF with the met1 under the drains' strap too, which was not kept).
2. rfin rises to met5 through six via4 cuts, not one, and the vss columns below R_F are wider (8 to 29 um, mirrored): rfin from 1.29 to 0.91 ohm, M1's sources to the pin from 0.997 to 0.933 ohm.
3. rfin crosses to C_in near the plate's upper corner, so its met5 run down the block's edge is 13.6 um shorter, at 6.8 um wide: 0.78 ohm, with 2.2 fF less capacitance.

Together they took the noise figure at ss_hot on rc from 6.03 to 5.93 dB, the amplitude imbalance there from 0.494 to 0.458 dB, and raised the phase imbalance at ss_cold from 4.61 to 4.79 deg (`signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0` and `sparam`). The c view moved by at most 0.02 dB of S11. With less resistance in M1's and M2's drains and sources, the rc supply current at tt rose from 7.675 to 7.754 mA, against the supply_current row's 7.76 mA: the replica's own wiring now drops more than the RF branches' does, so further cuts in vss, d1 or d2 need the replica's wiring cut alike. Shorting one net at a time in copies of the rc netlist (on the drawing after the second change) gave at ss_hot: vss 0.34 dB, g1 0.19 dB, rfin 0.10 dB, d1 and d2 0.07 dB, g3 and g4 0.05 dB. About 0.6 ohm of vss's 0.94 ohm is M1's and M2's source strips, mostly their licons, which cannot be widened without more capacitance on g1. Applying the first change to M1's and M2's strips too (a scratch try) gained 0.016 dB on rc and cost 0.025 dB on c, and was not kept.

Two later attempts aimed at the capacitance from d1 and g2 to vss, which a copy of the c netlist showed to cost 0.11 and 0.10 dB at 5 GHz (doc/attempts, nf_rc_wiring_4.md and nf_rc_wiring_5.md). Both capacitances are to the substrate, not to vss metal: d1's is mostly C_B's and C_C4's met3 bottom plates, M1's drain straps and the collectors, and g2's mostly M2's gate buses and feeder, which set the gate resistance. Cutting C_C4's bare bottom plate down to its capm took 0.8 fF off d1 but raised the rc noise figure by 0.006 dB and the phase at ss_hot by 0.27 deg, and was not kept. Joining R_B2's g2 head to M2's feeder on a narrow met1 jog, in place of a met1-to-met4 stack and a met4 box, took 1.3 fF off g2 (R_B2 carries only bias current) and the rc noise figure at ss_hot from 5.568 to 5.5645 dB; it is kept. The tables of "The drawing after the noise, phase and wiring changes" and "Crossings of the present drawing" were taken just before it; where it was run (tt, ss_cold and ss_hot on rc, tt and ss_hot on c; nf_rc_wiring_5.md) it moved each figure by under 0.01 dB and 0.01 deg, and the crossings were not run again after it. The whole runs of CI and the datasheet are of the drawing with it.

## Sensitivities of the rc noise figure

This section was measured on the drawing with M1, M2 and the replica in standard-Vt devices, before "Low-Vt M1 and M2".

Two more wiring attempts were recorded and not kept (doc/attempts, nf_rc_wiring_6.md and nf_rc_wiring_7.md): source strips of M1 and M2 wide enough for two licon columns, which took 0.16 ohm off each device's source but put about 21 fF more on each gate (5.617 dB on rc, 5.091 dB on c, at ss_hot), and met4 under rfin's met5 run, which Magic's resistance extraction does not see (rfin stays one card of 0.781 ohm) while it adds 8.4 fF beyond that card (5.617 dB on rc). The first also cost an LVS failure on the way: R_B2's jog, at a fixed x, crossed the tap strip below M2 once M2 grew, and shorted g2 to vss; R_B2 was then placed from the feeder's edge.

To see what size of change the rc noise rows need, copies of the rc run at ss_hot (`signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`, run again by ngspice in scratch folders with one card changed) gave:

| change in the copy | supply current | noise figure, largest in band |
|---|---|---|
| none (the drawing as it stands) | 7.424 mA | 5.5645 dB |
| R_S 5% shorter (26.16 to 24.9 um), so every branch current rises about 5% | 7.798 mA | 5.413 dB |
| R_S 9% shorter (23.8 um) | 8.157 mA | 5.281 dB |
| C_B 2.0 pF (31.5 um square), its drawn plates as they are | 7.424 mA | 5.529 dB |
| C_B 2.4 pF (34.5 um square) | 7.424 mA | 5.505 dB |
| every resistor on g1 and g2 halved | 7.424 mA | 5.465 dB |
| every resistor on rfin halved | 7.424 mA | 5.522 dB |
| every resistor on d1 and d2 halved | 7.424 mA | 5.522 dB |
| every resistor on g3 and g4 halved | 7.424 mA | 5.543 dB |

C_B at 2.4 pF also raised the amplitude imbalance at ss_hot on rc from 0.402 to 0.484 dB and S11 from -8.42 to -8.10 dB (the same copies of the `sparam` runs), which leaves no room for the samples. At 5 GHz the rc run's F - 1 is 2.601 against 2.109 on c; the wiring's own noise is 0.26 of the difference (vss 0.094, g1 0.044, g3 0.039, d1 0.031, rfin 0.019) and the rest is M1's, M2's and M3's shares growing as the wiring takes gain (M1 0.862 to 0.957, M2 0.571 to 0.656). The only knob of the size the rows need is the branch current: 0.15 dB of noise figure for 5% and 0.28 dB for 10% near this point. The power row judges the c view at tt (13.67 mW), but on rc the tt supply current is already 7.746 mA, 13.9 mW at 1.8 V, so the current the rc rows would need is over the power limit on the drawn core.

Why rc draws 2% more than c at tt: an operating point of the rc netlist at tt (the `sparam` deck with `op`) puts M1's and M2's sources 3.51 mV above the vss pin on average and the replica's 2.72 mV, but M1's and M2's gates at 0.7931 V against the replica's 0.7896 V. vb1 and vb2 are taken where xr1 and xr2 meet the replica net, above xpreplica's three rows; xpreplica's 0.5 mA runs from those rows down a met2 track and the met3 riser below them to xcascode's drain, and the replica's gate joins the riser at its foot. That drop, 3.5 mV, reaches M1 and M2 and not the replica, so each gets about 2.7 mV more gate-source voltage than the replica. A sense line from the replica's gate up to xr1 and xr2 would take the rc supply current back to the c figure and, by the table, cost the rc noise figure about 0.06 dB; it was not drawn.

## Phase centred for the cold crossings

At every corner and crossing outp lags outn, most at 5 GHz, and the lag was largest at fast, cold, low supply with resistors high and MIMs low: 6.17 deg on rc and 5.26 deg on c at ff_cold_1v62_rhigh_clow (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 0`, and `bench/crossings.toml` for c). Two attempts (doc/attempts, crossings_phase_1.md and crossings_phase_2.md):
1. Kept. C_O, a 2.6 um square MIM (15 fF at tt) from outn to tapn across the outn side's R_D, delays outn; across R_D rather than to vss it leaves the tap current and S11 alone (to vss, 12 fF cost 0.27 dB of S11 at ss_hot on c in a scratch copy). C_C4 went from 22.2 to 18.8 um square (its met3 plate kept at C_C3's size), which takes back the amplitude imbalance that C_O adds, evenly over the band. The phase at that crossing fell to 4.45 deg on rc and 3.69 deg on c, and over 30 samples there (`--samples 30 -j 2`) read 4.21 to 4.90 deg on rc. The model bench (`frost_balun/modelbench.py`) had taken C_O for one of R_D's legs, which join the same nets, and stopped; it now tells them apart by kind, and the nodal model carries C_O. The cost: on c the amplitude imbalance at that crossing rose from 0.18 to 0.46 dB at 3 GHz, and 5 of 30 samples there read above 0.5 dB; no row judges sampled amplitude at a crossing, and it stood in `signoff/pending` (crossings_amplitude) until "Low-Vt M1 and M2".
2. Not kept. R_S of the reference in n-diffusion (res_generic_nd), whose value spreads less over the resistor corners, kept iref up at the resistors-high corners: 4.12 deg on rc at that crossing. The kit gives that resistor a bare model with no mismatch term, so every sampled row would lose the spread of the resistor that sets iref.

## Noise margin on the drawn core

The nf_mismatch row judges the noise figure with the drawn gate's cost in each of 30 samples at ss_hot. On the drawing of "The tap buses and room for the gain step" it read 5.62 dB at worst, with 14 of the 30 samples over 5.5 dB, from a nominal 5.47 dB (5.23 dB before the gate adder), so about 0.3 dB had to be found in the circuit. The power row leaves no room for more current.

On the capacitance extraction the noise figure peaked at 5 GHz, 0.31 dB above its value at 3 GHz. Each group's share of F - 1 at ss_hot (`noise_5g.txt`, and a copy of the deck that lists 3 GHz the same way):

| group | 3 GHz | 5 GHz |
|---|---|---|
| M1's fingers | 1.10 | 0.94 |
| M2's fingers | 0.27 | 0.66 |
| M3's fingers | 0.20 | 0.34 |
| R_D legs | 0.20 | 0.19 |
| R_F legs | 0.11 | 0.04 |
| L_g loss, L2 loss | 0.11, 0.08 | 0.11, 0.04 |
| F - 1 | 2.10 | 2.34 |

M2's and M3's shares grow with frequency because each reaches the outputs through the admittance at d1 against gm2 (the balancer forces the two output currents equal), and M1's share at 5 GHz grows with the capacitance at g1. Copies of the extracted netlist with the MIMs resized (their drawn bottom plates left as they were) moved the noise figure by 0.03 dB or less for C_in from 4 to 10 pF, and by up to 0.07 dB for C_B from 1.2 to 2.4 pF, where a larger C_B raises the amplitude imbalance (0.289 to 0.323 dB at 2 pF). On the drawing with both kept changes below, removing one capacitance at a time from such a copy gave 0.11 dB at 5 GHz for the 57 fF from d1 to vss and 0.10 dB for the 52 fF from g2 to vss.

Two changes were made (doc/attempts, nf_mismatch_1.md and nf_mismatch_2.md); the first is kept, and the second was taken back once the other changes of this section's time had been merged (below):
- M1 and M2 are 210 fingers of 1.8 um, not 2 um, and the M1 replica in the mirrors follows with 31 fingers of 1.8 um, so the branch current stays. At the same current the smaller devices carry less gate and drain capacitance, which lowers the 5 GHz end and raises the 3 GHz end until the two meet. 189 fingers of 2 um did as well on copies of the extraction, but seven rows of 27 would take M1's gate resistance, as `layout/lna_core.py` counts it, to 1.025 ohm, over the gate_resistance row; the shorter fingers lower it to 0.936 ohm.
- R_F of five legs (20.3 ohm), not four. It lowered both band edges and cost S11.

A third change, six R_F legs with R_D legs of 6.0 um (103 ohm), was meant to buy back S11 at the same noise figure. On the drawn core it gave back 0.01 dB of noise figure and won only 0.02 dB in the worst S11 sample, so it was not kept (nf_mismatch_3.md).

Figures at ss_hot (`signoff sim signoff/frost-balun.toml noise --corner ss_hot` and `sparam`, `--samples 0` or `--samples 30 -j 2`; `signoff/lna_rc.toml` for rc):

| figure | view | before | 1.8 um fingers | and five R_F legs |
|---|---|---|---|---|
| noise figure, largest in band | c | 5.23 dB | 5.01 dB | 4.94 dB |
| noise figure with the gate adder | c | 5.47 dB | 5.24 dB | 5.17 dB |
| the same, worst of 30 samples | c | 5.62 dB | 5.37 dB | 5.32 dB |
| noise figure, largest in band | rc | 6.03 dB | 5.69 dB | 5.67 dB |
| S11, largest in band | c | -7.92 dB | -8.01 dB | -7.54 dB |
| S11, worst of 30 samples | c | | -7.70 dB | -7.26 dB |
| amplitude imbalance | rc | 0.494 dB | 0.483 dB | 0.484 dB |
| phase imbalance at ss_cold | rc | 4.61 deg | 4.44 deg | 4.45 deg |

The power at tt is 13.67 mW (13.70 mW before) and the noise figure at tt 3.87 dB. On the schematic the noise figure went the other way (5.07 to 5.13 dB at ss_hot), because the schematic carries no wiring capacitance and its peak lies at 3 GHz.

The table above was taken on the drawing before rfin crossed to C_in near the plate's upper corner and the vss return widened below R_F. On the drawing with those, the same commands give, without and with the two changes:

| figure at ss_hot | view | 2 um fingers, four R_F legs | 1.8 um fingers, five R_F legs |
|---|---|---|---|
| noise figure, largest in band | c | 5.23 dB | 4.94 dB |
| noise figure with the gate adder | c | 5.46 dB | 5.17 dB |
| the same, worst of 30 samples | c | 5.62 dB (14 over 5.5 dB) | 5.32 dB |
| noise figure, largest in band | rc | 5.93 dB | 5.57 dB |
| S11, largest in band | c | -7.90 dB | -7.51 dB |
| S11, worst of 30 samples | c | -7.59 dB | -7.23 dB |
| S11, largest in band | rc | -8.39 dB | -7.89 dB |
| amplitude imbalance | rc | 0.458 dB | 0.448 dB |
| phase imbalance at ss_cold | rc | 4.79 deg | 4.63 deg |

At the corner crossings on c (`signoff sim bench/crossings.toml sparam noise --samples 0`) the worst noise figure is 4.99 dB (5.22 dB with the gate adder) at ss_hot_1v62_rhigh_clow and the phase imbalance 5.16 deg at ff_cold_1v62_rhigh_clow. On the first drawing of the table above, with 2 um fingers and four R_F legs, they were 5.28 dB (5.52 dB) and 5.27 deg.

R_F went back to four legs. With the outn offset capacitor of the next section and the wiring changes of "Wiring attempts on the rc extraction" merged, the five legs left S11 at ss_hot at -7.66 dB nominal and -7.34 dB at worst of 30 samples on c (`signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 30 -j 3`), -7.19 dB on the schematic, for 0.07 dB of noise figure that the nf_mismatch row no longer needs. The figures of the drawing as it now stands are in "The drawing after the noise, phase and wiring changes".

## The drawing after the noise, phase and wiring changes

This section and the next describe the drawing before "Low-Vt M1 and M2", with M1, M2 and the replica in standard-Vt devices and C_O of 2.6 um. That drawing: the grouped gate-bus contacts, the three wiring changes, C_O with the smaller C_C4, M1 and M2 in 1.8 um fingers with the replica to match, and R_F of four legs. Nominal at the five corners, from the whole runs `signoff run -j 3 signoff/frost-balun.toml` (c) and `signoff run -j 3 signoff/lna_rc.toml` (rc); the gate adder is 0.13 dB an ohm of M1's and M2's hand-counted gate (0.936 and 0.837 ohm), added on c only, since the rc netlist carries the gate:

| corner | view | supply current | gain, least | S11, largest | amplitude | phase | mu | NF, largest | NF with gate adder |
|---|---|---|---|---|---|---|---|---|---|
| tt | rc | 7.75 mA | 20.07 dB | -10.30 dB | 0.16 dB | 1.87 deg | 1.71 | 4.39 dB | none |
| ss_cold | rc | 5.34 mA | 19.74 dB | -8.80 dB | 0.21 dB | 1.90 deg | 1.69 | 4.28 dB | none |
| ss_hot | rc | 7.42 mA | 20.44 dB | -8.42 dB | 0.40 dB | 1.45 deg | 1.64 | 5.57 dB | none |
| ff_cold | rc | 8.21 mA | 19.55 dB | -12.56 dB | 0.21 dB | 2.66 deg | 1.80 | 3.21 dB | none |
| ff_hot | rc | 11.02 mA | 20.04 dB | -11.92 dB | 0.19 dB | 2.21 deg | 1.73 | 4.39 dB | none |
| tt | c | 7.59 mA | 20.33 dB | -10.41 dB | 0.27 dB | 0.91 deg | 1.55 | 3.92 dB | 4.15 dB |
| ss_cold | c | 5.24 mA | 20.05 dB | -8.52 dB | 0.28 dB | 0.34 deg | 1.56 | 3.72 dB | 3.95 dB |
| ss_hot | c | 7.28 mA | 20.78 dB | -8.13 dB | 0.25 dB | 0.29 deg | 1.50 | 4.99 dB | 5.22 dB |
| ff_cold | c | 8.08 mA | 19.81 dB | -12.74 dB | 0.35 dB | 2.05 deg | 1.58 | 2.76 dB | 2.99 dB |
| ff_hot | c | 10.80 mA | 20.28 dB | -12.08 dB | 0.20 dB | 1.67 deg | 1.54 | 3.88 dB | 4.11 dB |

Over 30 samples at ss_hot on c the noise figure with the gate adder reads 5.38 dB at worst (nf_mismatch, 5.5 dB) and S11 -7.77 dB (s11_mismatch); on rc the noise figure reads 5.50 to 5.74 dB. The power at tt is 13.67 mW and the supply-current spread 2.59% over 100 samples at tt, on c. `signoff run -j 2 signoff/lna_gatefix.toml` (each of M1's and M2's fingers a twelfth of its resistance) gives 5.51 dB at ss_hot.

Every specification row and project row holds on c except the supply-current spread (out of reach, three records). On rc every RF row holds at the five corners except the noise figure at ss_hot, 5.57 dB against 5.5, with the three wiring attempts recorded. The rc supply current at tt, 7.746 mA, is 2.00% above the c figure of 7.594 mA, inside the supply_current row's fixed band of 7.46 to 7.76 mA but with no margin left against 2%: the M1 replica's own source wiring now drops a little more than M1's and M2's, whose drains and return were cut (see "Wiring attempts on the rc extraction").

## Crossings of the standard-Vt drawing

The five corners and the 23 crossings of `bench/crossings.corners.toml` (resistors and MIMs apart at the cold and hot ends, and fs and sf hot at low supply with low resistors, among them), on the drawing of the section above. The RF benches ran on rc and again on c, the rest on c (`signoff sim bench/crossings_rc.toml sparam noise --samples 0 -j 4`, `signoff sim bench/crossings.toml sparam noise --samples 0 -j 3` and `signoff sim bench/crossings.toml operating tran kick startup biasstart --samples 0 -j 3`, which is `make crossings` with the c view of the RF benches added and run side by side). NF on rc is the bench's figure; on c it carries the gate adder.

| corner or crossing | supply current (c) | rc: S11 | rc: amplitude | rc: phase | rc: NF | c: S11 | c: amplitude | c: phase | c: NF with gate adder |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 8.08 mA | -12.56 dB | 0.21 dB | 2.66 deg | 3.21 dB | -12.74 dB | 0.35 dB | 2.05 deg | 2.99 dB |
| ff_cold_1v62_high | 5.43 mA | -9.52 dB | 0.19 dB | 3.16 deg | 3.78 dB | -9.41 dB | 0.31 dB | 2.33 deg | 3.53 dB |
| ff_cold_1v62_low | 7.35 mA | -11.98 dB | 0.26 dB | 3.21 deg | 3.38 dB | -12.16 dB | 0.40 dB | 2.50 deg | 3.16 dB |
| ff_cold_1v62_rhigh_clow | 5.43 mA | -9.75 dB | 0.31 dB | 4.45 deg | 3.82 dB | -9.67 dB | 0.46 dB | 3.57 deg | 3.56 dB |
| ff_cold_1v62_rlow_chigh | 7.35 mA | -11.58 dB | 0.16 dB | 2.14 deg | 3.35 dB | -11.71 dB | 0.27 dB | 1.48 deg | 3.12 dB |
| ff_cold_1v98_rhigh_clow | 6.01 mA | -10.40 dB | 0.26 dB | 3.73 deg | 3.55 dB | -10.40 dB | 0.40 dB | 2.98 deg | 3.34 dB |
| ff_hot | 10.80 mA | -11.92 dB | 0.19 dB | 2.21 deg | 4.39 dB | -12.08 dB | 0.20 dB | 1.67 deg | 4.11 dB |
| ff_hot_1v62_low | 10.05 mA | -11.32 dB | 0.24 dB | 3.12 deg | 4.54 dB | -11.58 dB | 0.21 dB | 2.26 deg | 4.27 dB |
| ff_hot_1v98_high | 8.08 mA | -9.77 dB | 0.37 dB | 1.80 deg | 4.79 dB | -9.67 dB | 0.18 dB | 1.22 deg | 4.53 dB |
| fs_cold_1v62_high | 5.31 mA | -8.90 dB | 0.19 dB | 2.69 deg | 4.13 dB | -8.75 dB | 0.32 dB | 1.30 deg | 3.79 dB |
| fs_hot_1v62_high | 7.32 mA | -8.60 dB | 0.39 dB | 2.17 deg | 5.39 dB | -8.42 dB | 0.22 dB | 0.86 deg | 5.03 dB |
| fs_hot_1v62_low | 9.86 mA | -10.51 dB | 0.20 dB | 2.80 deg | 4.81 dB | -10.89 dB | 0.24 dB | 1.58 deg | 4.53 dB |
| fs_hot_1v98_low | 10.49 mA | -11.02 dB | 0.16 dB | 2.04 deg | 4.66 dB | -11.35 dB | 0.24 dB | 1.11 deg | 4.38 dB |
| sf_cold_1v62_high | 5.30 mA | -9.47 dB | 0.19 dB | 1.90 deg | 4.00 dB | -9.31 dB | 0.31 dB | 0.85 deg | 3.74 dB |
| sf_hot_1v62_high | 7.38 mA | -9.20 dB | 0.37 dB | 1.35 deg | 5.21 dB | -9.07 dB | 0.19 dB | 0.37 deg | 4.94 dB |
| sf_hot_1v62_low | 9.91 mA | -11.26 dB | 0.18 dB | 2.13 deg | 4.74 dB | -11.47 dB | 0.24 dB | 1.21 deg | 4.46 dB |
| sf_hot_1v98_low | 10.60 mA | -11.81 dB | 0.14 dB | 1.38 deg | 4.60 dB | -11.94 dB | 0.24 dB | 0.74 deg | 4.32 dB |
| ss_cold | 5.24 mA | -8.80 dB | 0.21 dB | 1.90 deg | 4.28 dB | -8.52 dB | 0.28 dB | 0.34 deg | 3.95 dB |
| ss_cold_1v62_low | 7.12 mA | -11.07 dB | 0.28 dB | 2.38 deg | 3.73 dB | -11.36 dB | 0.38 dB | 1.14 deg | 3.50 dB |
| ss_cold_1v98_high | 5.71 mA | -9.31 dB | 0.21 dB | 1.32 deg | 4.02 dB | -9.32 dB | 0.26 dB | 0.31 deg | 3.75 dB |
| ss_hot | 7.28 mA | -8.42 dB | 0.40 dB | 1.45 deg | 5.57 dB | -8.13 dB | 0.25 dB | 0.29 deg | 5.22 dB |
| ss_hot_1v62_low | 9.81 mA | -10.26 dB | 0.19 dB | 2.33 deg | 4.99 dB | -10.62 dB | 0.24 dB | 0.97 deg | 4.71 dB |
| ss_hot_1v62_rhigh_clow | 7.28 mA | -8.63 dB | 0.22 dB | 2.88 deg | 5.62 dB | -8.47 dB | 0.27 dB | 1.35 deg | 5.27 dB |
| ss_hot_1v62_rlow_chigh | 9.81 mA | -9.96 dB | 0.35 dB | 1.12 deg | 4.94 dB | -10.28 dB | 0.17 dB | 0.24 deg | 4.67 dB |
| ss_hot_1v98_high | 7.72 mA | -8.84 dB | 0.37 dB | 0.75 deg | 5.36 dB | -8.80 dB | 0.22 dB | 0.59 deg | 5.06 dB |
| tt | 7.59 mA | -10.30 dB | 0.16 dB | 1.87 deg | 4.39 dB | -10.41 dB | 0.27 dB | 0.91 deg | 4.15 dB |
| tt_cold_1v98_low | 7.84 mA | -12.09 dB | 0.26 dB | 2.15 deg | 3.41 dB | -12.34 dB | 0.38 dB | 1.30 deg | 3.19 dB |
| tt_hot_1v62_high | 7.34 mA | -8.88 dB | 0.38 dB | 1.78 deg | 5.30 dB | -8.79 dB | 0.21 dB | 0.62 deg | 4.99 dB |

On rc the noise figure misses 5.5 dB at ss_hot (5.57 dB) and ss_hot_1v62_rhigh_clow (5.62 dB); every other RF figure holds at every crossing, the phase at worst 4.45 deg at ff_cold_1v62_rhigh_clow. On c every row holds at every crossing: the noise figure with the gate adder 5.27 dB at worst (ss_hot_1v62_rhigh_clow), S11 -8.13 dB (ss_hot), amplitude 0.455 dB and phase 3.57 deg (ff_cold_1v62_rhigh_clow), mu 1.44 (ss_hot_1v62_rlow_chigh), the transient gain 19.91 dB (ss_cold_1v62_low), kick 0.031 (ff_hot_1v98_high), startup 0.988 to 1.015, startup_off 0.0064 (ff_cold_1v98_rhigh_clow), startup_alive 46.1 uA (ff_cold_1v62_rhigh_clow), bias_startup 0.9999 to 1.0003, bias_restart 1.000, and the vb3 headroom 0.216 V at fs_hot_1v62_low (E6).

30 samples at the worst phase crossing, ff_cold_1v62_rhigh_clow (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 30 -j 4`, rc, and `bench/crossings.toml ... -j 3`, c; the configurations judge only S11 over the samples, so the rest was read from each sample's figures): on rc the phase reads 4.07 to 4.96 deg, every sample within 5 deg and 23 of 30 above 4.5 deg, and the amplitude 0.26 to 0.42 dB; on c the phase reads 3.15 to 4.12 deg, but the amplitude 0.40 to 0.59 dB, with 11 of 30 samples above 0.5 dB (5 of 30 on the drawing before the 1.8 um fingers). C_O tilts the amplitude with frequency and the smaller C_C4 takes it back evenly, so at this crossing c's 3 GHz end sits near the limit; this stood in `signoff/pending` (crossings_amplitude) until "Low-Vt M1 and M2".

## Low-Vt M1 and M2

A copy of the rc run at ss_hot with M1's, M2's and the replica's fingers given the kit's low-Vt model (`sky130_fd_pr__nfet_01v8_lvt`, the same sizes; the copies of "Sensitivities of the rc noise figure") read 5.219 dB against 5.5645 dB, at 7.487 mA against 7.424 mA, with more gain, better S11 and less phase imbalance at every corner run. On the drawn core (the whole run below), F - 1 at 5 GHz and ss_hot on rc fell from 2.601 to 2.279: M1's share stayed (0.957 to 0.952), while M2's fell from 0.656 to 0.536, M3's from 0.296 to 0.209 and the vss wiring's from 0.094 to 0.056, the shares that reach the outputs against the gain through d1 (grouped by net from `noise_5g.txt`). The cost is the threshold mismatch, 5.456 mV um against 3.356 mV um in the kit's models (`sw_mm_vth0` of each), which reaches the branch current through the replica.

What changed:
- M1 and M2 (`circuit/cs_stages.sp`) and the replica (`circuit/mirrors.sp`) are `nfet_01v8_lvt`, drawn with lvtn over their arrays (`layout/lna_core.py`); the model bench takes them by that model name.
- xpreplica has 57 fingers, not 58 (one less in the top row of the pbias2 mirror), since with the low-Vt pair the supply current at tt rose from 7.594 to 7.721 mA on c and 7.874 mA on rc; it is now 7.600 mA on c and 7.748 mA on rc, and the power at tt 13.68 mW.
- C_O is 1.8 um square (about 8 fF), not 2.6 um. With the low-Vt pair the phase had room, and C_O tilts the amplitude imbalance up with frequency: in copies of the rc sparam runs, C_O of 2.6 um left an amplitude imbalance of 0.448 dB at ss_hot and a phase imbalance of 0.57 deg at tt; without C_O, 0.240 dB at ss_hot but 4.19 deg at ff_cold_1v62_rhigh_clow; 1.8 um left 0.345 dB at ss_hot and 3.33 deg at that crossing, and -0.289 dB on c there (-0.454 dB before the change).

DRC and LVS pass (`signoff run -j2 signoff/core.toml --only drc,lvs`). Nominal at the five corners from the whole runs `signoff run -j 4 signoff/frost-balun.toml` (c) and `signoff run -j 3 signoff/lna_rc.toml` (rc); the gate adder is 0.13 dB an ohm of M1's and M2's hand-counted gate (0.936 and 0.837 ohm), added on c only:

| corner | view | supply current | gain, least | S11, largest | amplitude | phase | mu | NF, largest | NF with gate adder |
|---|---|---|---|---|---|---|---|---|---|
| tt | rc | 7.75 mA | 20.96 dB | -10.88 dB | 0.16 dB | 1.70 deg | 1.59 | 4.21 dB | none |
| ss_cold | rc | 5.31 mA | 21.17 dB | -9.68 dB | 0.22 dB | 1.55 deg | 1.57 | 3.71 dB | none |
| ss_hot | rc | 7.37 mA | 21.28 dB | -8.94 dB | 0.34 dB | 1.58 deg | 1.56 | 5.26 dB | none |
| ff_cold | rc | 8.48 mA | 20.43 dB | -12.77 dB | 0.11 dB | 2.00 deg | 1.63 | 3.05 dB | none |
| ff_hot | rc | 11.33 mA | 20.36 dB | -12.20 dB | 0.13 dB | 2.07 deg | 1.65 | 4.48 dB | none |
| tt | c | 7.60 mA | 21.22 dB | -11.06 dB | 0.20 dB | 1.01 deg | 1.43 | 3.77 dB | 4.00 dB |
| ss_cold | c | 5.19 mA | 21.43 dB | -9.79 dB | 0.19 dB | 0.44 deg | 1.43 | 3.33 dB | 3.56 dB |
| ss_hot | c | 7.21 mA | 21.57 dB | -8.97 dB | 0.17 dB | 0.46 deg | 1.42 | 4.85 dB | 5.08 dB |
| ff_cold | c | 8.44 mA | 20.79 dB | -12.75 dB | 0.21 dB | 1.54 deg | 1.40 | 2.61 dB | 2.84 dB |
| ff_hot | c | 11.22 mA | 20.73 dB | -12.36 dB | 0.17 dB | 1.60 deg | 1.43 | 3.98 dB | 4.21 dB |

On c every specification row holds at every corner, and of the project rows only the supply-current spread misses (2.62% against 2%, 2.59% before; out of reach, three records). Over 30 samples at ss_hot the noise figure with the gate adder reads 4.96 to 5.22 dB and S11 -9.19 to -8.74 dB on c; on rc the noise figure reads 5.16 to 5.38 dB and S11 -9.10 to -8.77 dB. The vb3 headroom is 0.348 V at ss_hot (0.325 V at worst of 30 samples), the power 13.68 mW, the transient gain 21.99 dB at tt, IIP3 -2.92 dBm, the kick ratio 0.024 (ss_hot), mu 1.40 at least on c, and the model meets the transistors within 0.35 dB. On rc every RF row holds at the five corners; the noise figure at ss_hot is 5.26 dB, within the specification's 5.5 dB but 0.06 dB over the nf_margin row's 5.2 dB, and `signoff run -j 3 signoff/lna_gatefix.toml` (after `make gatefix`) gives 5.22 dB there. The largest value in band now lies at 3 GHz (5.26 dB, 5.16 dB at 5 GHz); in copies of the rc noise run, C_B of 2.2 and 2.4 pF gave 5.244 and 5.240 dB, and fingers of 1.9 and 2.0 um (the wiring as drawn) 5.298 and 5.452 dB, with the peak back at 5 GHz. A fifth R_F leg, beside one of the drawn four in a copy of the rc netlist, gave 5.209 dB, and S11 at ss_hot went from -8.94 to -8.48 dB in the same copy of the `sparam` run; it was not drawn.

At the five corners and 23 crossings, the RF benches on rc and on c (`signoff sim bench/crossings_rc.toml sparam noise --samples 0 -j 4` and `signoff sim bench/crossings.toml sparam noise --samples 0 -j 4`):

| corner or crossing | supply current (c) | rc: S11 | rc: amplitude | rc: phase | rc: NF | c: S11 | c: amplitude | c: phase | c: NF with gate adder |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 8.44 mA | -12.77 dB | 0.11 dB | 2.00 deg | 3.05 dB | -12.75 dB | 0.21 dB | 1.54 deg | 2.84 dB |
| ff_cold_1v62_high | 5.62 mA | -10.40 dB | 0.21 dB | 2.48 deg | 3.52 dB | -10.54 dB | 0.17 dB | 1.87 deg | 3.34 dB |
| ff_cold_1v62_low | 7.56 mA | -12.57 dB | 0.14 dB | 2.46 deg | 3.20 dB | -12.75 dB | 0.25 dB | 1.91 deg | 2.99 dB |
| ff_cold_1v62_rhigh_clow | 5.62 mA | -10.74 dB | 0.17 dB | 3.39 deg | 3.56 dB | -10.93 dB | 0.29 dB | 2.73 deg | 3.37 dB |
| ff_cold_1v62_rlow_chigh | 7.56 mA | -12.03 dB | 0.17 dB | 1.70 deg | 3.17 dB | -12.14 dB | 0.14 dB | 1.21 deg | 2.96 dB |
| ff_cold_1v98_rhigh_clow | 6.33 mA | -11.35 dB | 0.13 dB | 2.78 deg | 3.37 dB | -11.58 dB | 0.25 dB | 2.23 deg | 3.18 dB |
| ff_hot | 11.22 mA | -12.20 dB | 0.13 dB | 2.07 deg | 4.48 dB | -12.36 dB | 0.17 dB | 1.60 deg | 4.21 dB |
| ff_hot_1v62_low | 10.30 mA | -11.77 dB | 0.15 dB | 2.69 deg | 4.64 dB | -12.04 dB | 0.18 dB | 2.05 deg | 4.37 dB |
| ff_hot_1v98_high | 8.45 mA | -10.25 dB | 0.29 dB | 1.89 deg | 4.87 dB | -10.33 dB | 0.12 dB | 1.41 deg | 4.64 dB |
| fs_cold_1v62_high | 5.30 mA | -9.80 dB | 0.22 dB | 2.08 deg | 3.59 dB | -9.98 dB | 0.19 dB | 1.11 deg | 3.44 dB |
| fs_hot_1v62_high | 7.30 mA | -9.10 dB | 0.33 dB | 2.15 deg | 5.13 dB | -9.17 dB | 0.16 dB | 1.17 deg | 4.94 dB |
| fs_hot_1v62_low | 9.83 mA | -11.03 dB | 0.17 dB | 2.39 deg | 4.67 dB | -11.36 dB | 0.19 dB | 1.49 deg | 4.43 dB |
| fs_hot_1v98_low | 10.49 mA | -11.38 dB | 0.14 dB | 1.83 deg | 4.54 dB | -11.64 dB | 0.19 dB | 1.13 deg | 4.30 dB |
| sf_cold_1v62_high | 5.32 mA | -10.35 dB | 0.18 dB | 1.60 deg | 3.63 dB | -10.37 dB | 0.20 dB | 0.89 deg | 3.47 dB |
| sf_hot_1v62_high | 7.40 mA | -9.63 dB | 0.29 dB | 1.62 deg | 5.17 dB | -9.59 dB | 0.13 dB | 0.91 deg | 4.97 dB |
| sf_hot_1v62_low | 9.93 mA | -11.66 dB | 0.13 dB | 1.99 deg | 4.72 dB | -11.82 dB | 0.21 dB | 1.32 deg | 4.48 dB |
| sf_hot_1v98_low | 10.67 mA | -12.02 dB | 0.10 dB | 1.45 deg | 4.58 dB | -12.10 dB | 0.20 dB | 0.97 deg | 4.34 dB |
| ss_cold | 5.19 mA | -9.68 dB | 0.22 dB | 1.55 deg | 3.71 dB | -9.79 dB | 0.19 dB | 0.44 deg | 3.56 dB |
| ss_cold_1v62_low | 7.06 mA | -11.75 dB | 0.17 dB | 1.87 deg | 3.34 dB | -11.99 dB | 0.28 dB | 0.95 deg | 3.16 dB |
| ss_cold_1v98_high | 5.67 mA | -10.10 dB | 0.21 dB | 1.08 deg | 3.55 dB | -10.26 dB | 0.18 dB | 0.14 deg | 3.40 dB |
| ss_hot | 7.21 mA | -8.94 dB | 0.34 dB | 1.58 deg | 5.26 dB | -8.97 dB | 0.17 dB | 0.46 deg | 5.08 dB |
| ss_hot_1v62_low | 9.72 mA | -10.85 dB | 0.17 dB | 2.02 deg | 4.79 dB | -11.12 dB | 0.19 dB | 1.00 deg | 4.56 dB |
| ss_hot_1v62_rhigh_clow | 7.21 mA | -9.22 dB | 0.20 dB | 2.62 deg | 5.30 dB | -9.28 dB | 0.23 dB | 1.45 deg | 5.12 dB |
| ss_hot_1v62_rlow_chigh | 9.72 mA | -10.46 dB | 0.29 dB | 1.14 deg | 4.76 dB | -10.69 dB | 0.12 dB | 0.17 deg | 4.52 dB |
| ss_hot_1v98_high | 7.66 mA | -9.33 dB | 0.31 dB | 1.04 deg | 5.12 dB | -9.39 dB | 0.15 dB | 0.10 deg | 4.93 dB |
| tt | 7.60 mA | -10.88 dB | 0.16 dB | 1.70 deg | 4.21 dB | -11.06 dB | 0.20 dB | 1.01 deg | 4.00 dB |
| tt_cold_1v98_low | 7.88 mA | -12.32 dB | 0.14 dB | 1.63 deg | 3.12 dB | -12.43 dB | 0.25 dB | 1.05 deg | 2.94 dB |
| tt_hot_1v62_high | 7.33 mA | -9.35 dB | 0.31 dB | 1.90 deg | 5.15 dB | -9.37 dB | 0.14 dB | 1.04 deg | 4.96 dB |

Every RF row holds at every crossing on both views: on rc the noise figure at worst 5.30 dB (ss_hot_1v62_rhigh_clow), the phase 3.39 deg and the amplitude 0.34 dB; on c the noise figure with the gate adder 5.12 dB, the amplitude 0.29 dB and the phase 2.73 deg (ff_cold_1v62_rhigh_clow), mu 1.33 (ss_hot_1v62_rlow_chigh). The other benches on c at the same 28 corners and crossings (`signoff sim bench/crossings.toml operating tran kick startup biasstart --samples 0 -j 4`): transient gain 20.93 dB at worst (ss_cold_1v62_low), kick 0.035 (ff_hot_1v98_high), startup 0.988 to 1.015, startup_off 0.0064 (ff_cold_1v98_rhigh_clow), startup_alive 46.1 uA (ff_cold_1v62_rhigh_clow), bias_startup 1.0001 to 1.0002, bias_restart 1.000, bias_startup_alive 5.20 mA (ss_cold), and the vb3 headroom 0.288 V at fs_hot_1v62_low (0.216 V before).

30 samples at ff_cold_1v62_rhigh_clow, the crossing of the worst phase (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 30 -j 4`, rc, and `bench/crossings.toml ... -j 3`, c; read from each sample's figures, since the configurations judge only S11 over the samples): on rc the phase reads 3.06 to 3.73 deg and the amplitude 0.12 to 0.25 dB; on c the phase 2.38 to 3.08 deg and the amplitude 0.21 to 0.38 dB, every sample within 0.5 dB, so the crossings_amplitude item of the standard-Vt drawing is closed. At ss_hot_1v62_rhigh_clow, the crossing of the worst noise figure, 30 samples on rc (`signoff sim bench/crossings_rc.toml noise --corner ss_hot_1v62_rhigh_clow --samples 30 -j 7`) read 5.20 to 5.43 dB, every sample within 5.5 dB.

## Layout rules met

- Two via stacks drawn over each other put their via3 arrays at different offsets, and the merged cuts failed KLayout's via3.1 and via3.2. A stack is never drawn over another.
- A riser with no via2 onto its bus left M3's drain unconnected; LVS said "port outn lacks 1 nfet_01v8_lvt source/drain".
- Resistor legs drawn side by side merge their rpm, but their npc boxes ended 0.2 um apart, under npc.2's 0.27 um. Each bank of legs has one npc, rpm and psdm box.
- Where two isolated p-well rings overlap, each tap centred its own contact array and the arrays collided (licon.2, mcon.2). The mirrors' wells are 6.12 um apart, a multiple of both contact pitches, so the contacts coincide.
- Legs sharing a resistor head put their licon slots 0.08 um out of step (ct.1_b, ct.2); the shared-head column draws each head once.
- A resistor's psdm and a tap's psdm need 0.38 um between them (psdm.1); met3 wider than 3 um needs 0.4 um of space (met3.3c/d); a via4 stack at a MIM's top plate must overlap the plate's met4 (met4.5b).
- The 3 um fingers made M3's p-well ring taller, and it touched a dummy's met1: vdd shorted to vss in LVS until M3 moved down.
- Resistor legs in series (xrshift as four legs of 26 um) and in parallel merge against the schematic's single devices in LVS.
- R_F's heads once came back from the drawing out of their bottom-to-top order, so the met1 that joins a pair of g1 heads covered an fb head: LVS merged fb with g1. The heads are now taken in order from each leg.
- met4 wider than 3 um needs 0.4 um of space (met4.5b): the M2 return column sat 0.3 um from vb2's stub. met5 needs 1.6 um (met5.2): a source collector's met5 came 0.9 um from fb's.

## Planted faults in the drawn core

Once the core is simulated from its layout, a fault in a block's schematic alone no longer reaches the simulation, and the extraction fails to match. The planted fault that leaves the mirrors' start-up leg out (`mirrors_startup_missing`) now removes it from the schematic and the drawing, and the configuration redraws the core with `make gds` before the run. It fails `bias_restart` again.

The layout fault `m4_deep_nwell_missing` (`signoff/core.toml`) leaves the deep n-well out under M4, so M4's p-well is the substrate and the tap that ties its body to d2 ties d2 to vss. LVS catches it: d2 merges with vss.

With the fault that moves a model figure (next section), every fault the specification asks for is planted: in circuits, `startup_stuck_on` (fails startup_off), `startup_missing` (fails startup_alive), `mirrors_startup_missing` (fails bias_restart), `fault_model_figure` (a listed miss, next section) and `fixed_part_small` (fails step_12db on rc, below); in the layout, `m4_deep_nwell_missing` (fails LVS in `signoff/core.toml`); in the logic, `gain_ctrl_twin_late` (fails logic_bench). The kick part of `startup_missing` (`startup_missing_kick`) stays a listed miss in `signoff/pending`: each of the kick bench's LNA copies starts from the operating point, where ngspice finds the reference's live state.

The layout fault `m4_deep_nwell_missing` now leaves the deep n-well out under M4's output and twin rows, the half of the balancer drawn as the mirror image; its patch and that of `replica_tie_at_pin` were made again against the drawing of the gain step, since the old ones no longer applied.

## The gain and noise model

`frost_balun/model.py` solves the LNA's whole small-signal network at one frequency by nodal analysis: the coils and their losses as `bench/fixture.sp` draws them (each primary half coupled to L2 by k/sqrt(2)), C_in, C_B, C_C, R_F, R_D, R_B2 and the balancer's gate resistors, each RF transistor as gm, gds, gmbs, cgs, cgd, cgb, cdb and csb, the mixer load on each output (its coupling MIM, gate and drain resistors and transistor), each resistor's body capacitance and the extracted wiring capacitance between RF nets. The bias nets (vb1, vb2, vb3, vdd) are AC grounds. Its gain is the specification's, 2 A_RO,CL / (50 ohm + Z_in). Its noise figure adds 4kT/R of every resistor at the corner's temperature, the coil losses included, and each transistor's drain noise as its block run gives it, through one adjoint solve; the mixer pair's channel noise is left out.

The model bench (`python3 -m frost_balun.modelbench`, the `model` bench of `signoff/frost-balun.toml`) runs two decks through signoff's header and cells at each corner. `bench/model_lna.sp` is the LNA with the extracted core: its operating point, and the transistors' gain and noise figure. `bench/model_blocks.sp` holds one finger of each kind of M1, M2, M3 and M4 (the extracted core has 196 inner and 14 end fingers of each of M1 and M2, 18 and 2 of M3 and M4), one leg of each resistor, each MIM and the mixer load, with every port held at the LNA's operating point. It gives their small-signal values from ngspice's `show` and each finger's drain noise from one `.noise` run at 5 GHz. The bench multiplies each finger by its count from the extracted netlist.

Blocks held at the operating point are simulated finger by finger because the kit bins a MOS by its whole width. The schematic's M1 (W = 420 um, nf = 210) takes another bin than one 2 um finger, and at the LNA's gate and drain voltages (0.774 V, 0.488 V at tt) it carries 4.63 mA, against 3.49 mA for 210 single fingers (a plain ngspice deck at tt with signoff's header). A first block run of the schematic cs_stages at the extracted LNA's voltages therefore gave M1 4.65 mA against the 3.6 mA that the LNA draws. The same binning sits under every schematic figure of the earlier notes; the rows are judged on the extraction, which is finger by finger.

Results (`signoff sim signoff/frost-balun.toml model`, extracted core, model against transistors):

| corner | model gain at 4 GHz | transistors | gain_error_db | model NF at 5 GHz | transistors |
|---|---|---|---|---|---|
| tt | 21.31 dB | 21.43 dB | 0.12 | 3.89 dB | 3.92 dB |
| ss_cold | 21.08 dB | 21.12 dB | 0.04 | 3.87 dB | 3.88 dB |
| ss_hot | 21.50 dB | 21.94 dB | 0.44 | 5.10 dB | 5.11 dB |
| ff_cold | 20.97 dB | 20.78 dB | 0.19 | 2.63 dB | 2.67 dB |
| ff_hot | 21.02 dB | 21.28 dB | 0.26 | 3.74 dB | 3.77 dB |

At 5 GHz and tt the model gives M1 0.60 of F - 1, M2 0.35, M3 0.17, R_Lg 0.09, and R_D 0.09 on the outn side and 0.07 on the outp side.

Section II's closed forms stay in `model.py` beside the nodal model. With the devices as ideal as Section II takes them (gm and cgs only, C_B and C_C far larger than the devices, lossless coils, no mixer), the nodal model meets equations (7) to (13) to 0.1% at R_F = 100 kohm and to 2% at 1 kohm; at 100 ohm the closed forms give less than half the nodal gain at 4 GHz (5.95 against 12.2), because equation (8)'s split of the input current between R_F and cgs vanishes for small R_F. The design's R_F is 25.4 ohm. The tests hold both ends (`tests/test_model.py`).

## Long mismatch spread

`make model` runs the model bench at tt with two mismatch samples (for signoff's mismatch header), the mismatch bench at tt with its 100 fixed-seed samples, and `python3 -m frost_balun.spread --samples 10000 --copies 200 --seed 1`. The spread holds 200 copies of each finger kind, resistor leg, MIM and mixer load at the LNA's operating point in one ngspice run under the mismatch header, so each copy draws the kit's mismatch as each drawn finger of the extraction does. Each of 10,000 model samples then draws every finger, leg and MIM of each role from those copies and solves the network at 4 GHz. M3 and M4 carry the current that M1 and M2 set, so their conductances follow that current along their own gm-Id slope (0.25 for gm, fitted over the copies), and the replica's 31 fingers, drawn the same way, move the gate voltage of M1 and M2 together.

Result of `make model` (model samples against the transistors' 100 samples, both at tt on the extracted core):
- model: mean -2.229 deg, sigma 0.106 deg, 3-sigma -2.547 to -1.912 deg, against 6 deg;
- transistors (mismatch bench): mean -2.376 deg, sigma 0.113 deg, 3-sigma -2.713 to -2.038 deg;
- amplitude imbalance: model sigma 0.038 dB, transistors 0.032 dB;
- the 100-sample 3-sigma statistic over 100 groups of the model's samples: lower end -2.545 deg with a sigma of 0.028 deg (-2.614 to -2.488), upper end -1.913 deg with 0.028 deg; no group comes near 6 deg.

The first spread held the bias voltages fixed and left the mixer load nominal, and gave a sigma of 0.067 deg. In the transistors' samples the phase follows the supply current (0.027 deg per 1%, correlation 0.67), and the residual after that is 0.083 deg, so the common bias was the missing part: the replica's fingers, drawn as M1's are, and the mixer pair's own mismatch brought the model to 0.106 deg. The mirrors' PMOS and the reference are still not drawn in the model's spread.

## Planted fault in a model figure

The planted fault `fault_model_figure` (`tests/faults/load_rd_leg_missing.patch`) leaves one leg of R_D out on each side, in `circuit/load.sp` and in the drawing, so LVS still matches and each load is three legs (about 147 ohm) in place of four (110 ohm). It fails the S11 row at ss_hot with -6.69 dB against the limit of -7 dB, where the unpatched core gives -8.18 dB, and misses it by 0.002 dB at ss_cold. The transistors' gain at 4 GHz rises from 21.43 to 23.73 dB at tt. To reproduce it, apply the patch to a copy of the project with `patch -p1`, then run `make gds` and `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`. The model's gain at 4 GHz moves from 21.31 to 23.60 dB at tt and from 21.50 to 23.67 dB at ss_hot, and its S11 at 4 GHz from -9.76 to -8.42 dB at ss_hot (`signoff sim signoff/frost-balun.toml model` on the patched copy, extracted core); the model still meets the transistors within 0.43 dB at every corner.

With M1, M2 and the replica in low-Vt devices (see "Low-Vt M1 and M2") the S11 row no longer catches this fault: on a patched copy (`patch -p1`, `make gds`, `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`, and the same at ss_cold and tt) S11 reads -7.60 dB at ss_hot (-8.97 dB unpatched), -8.66 dB at ss_cold and -9.90 dB at tt, and the least gain rises from 21.57 to 23.81 dB at ss_hot; the s11_mismatch samples were not run on the patched copy. No row bounds the gain from above, so the fault stands as a listed miss in `signoff/pending` (frost-balun:faults:fault_model_figure), and the case stays as it is.

Three other slips were tried the same way at ss_hot (on the standard-Vt design) and were not taken. One R_D leg left out on the outp side alone fails the imbalance rows (1.84 dB and 7.50 deg). M1 with six of its seven rows (180 fingers) fails S11 by 0.24 dB (-6.76 dB), the amplitude imbalance by 0.03 dB and, in the noise bench, nf_gate_resistance (5.56 dB). M2 with six of its seven rows fails no sparam row at ss_hot or ff_cold.

## Checks of the benches

A lone res_high_po gives exactly the noise of an ideal resistor of the same value in `.noise` at every corner (`resnoise` bench, noise_ratio 1.000), so the kit's poly resistors make their thermal noise and the noise figures can be trusted on that count.

The sparam deck sees the outputs through 10 nF bench capacitors, because a port keeps its 50 ohm at DC. Its operating point gives outp at 1.4074 V and 1.0208 V across M4 at tt (vout_dc and vds_m4), equal to the tran deck's operating point (the sparam and tran runs at tt of `signoff run -j 2 --only spec signoff/frost-balun.toml`, capacitance extraction of the drawing of commit 77fd85a; 1.4586 V and 1.044 V on the schematic of the first landing).

The tran deck first failed to measure power, because the supply node was not saved for the transient. It now saves it.

On the extracted core the noise bench's list of elements at 5 GHz (its post step) ranks single devices, and the extraction writes M1 and M2 as 210 fingers each, so single R_D legs and L_g's loss head the list and no finger of M1 appears in it. The datasheet adds the shares up by the nets each device joins (M1 0.61, M2 0.36 and M3 0.18 of F - 1 at tt), and its generator checks that the sum meets the noise figure of `nf.txt` at 5 GHz within 0.02 dB at every corner.

## Linear solver

Every deck without a noise analysis sets `.options klu`: operating, sparam, tran, kick, startup, biasstart, mismatch, iip3 and core. KLU breaks `.noise`, so noise, resnoise and the model's two decks (`model_lna.sp` and `model_blocks.sp` both run `.noise`) keep the default solver; `model_spread.sp`, which `make model` runs outside CI, was left as it was. Each bench ran once at tt with each solver, and every figure that it prints (run.log to six significant digits, the post steps to four decimals) was compared. Commands: `signoff sim signoff/frost-balun.toml BENCH --corner tt --samples 0` (c), `signoff sim signoff/core.toml core -D parasitics=c --corner tt` (c) and `signoff sim signoff/core.toml BENCH --corner tt` (rc), against scratch copies of the same configurations that point at the decks as they were. Times are the ngspice run's own wall time, post steps left out, on the shared machine:

| bench | view | figures | default solver | KLU | figures that differ |
|---|---|---|---|---|---|
| operating | c | 8 | 1.3 s | 1.1 s | none |
| sparam | c | 17 | 1.4 s | 1.4 s | none |
| tran | c | 6 | 18.7 s | 14.6 s | none |
| startup | reference only | 9 | 0.4 s | 0.3 s | none |
| biasstart | c | 14 | 28.7 s | 24.8 s | none |
| mismatch (nominal) | c | 4 | 1.4 s | 1.2 s | none |
| iip3 | c | 5 | 88.8 s | 76.9 s | none |
| kick (20 ns grid) | c | 10 | 218 s (211.6 s analysis) | 167 s (161.7 s) | ratio_out 3.50477e-07 against 3.51087e-07, ratio_supply 9.53545e-05 against 9.53542e-05 |
| core | c | 2 | 1.2 s | 1.1 s | none |
| core | rc | 2 | 5.4 s | 3.0 s | none |
| sparam | rc | 17 | 15.3 s | 5.6 s | none |

decay_ratio, ratio_bias, the supply currents and iref are the same to the last digit in the kick bench. The two sub-ratios that differ are the outp kick's and the supply dip's, whose later deviations are 22 nV and 8 uV, far under the solver's tolerances, so their low digits are round-off under either solver: the 20 ps grid tried for the kick bench halved ratio_supply. They are four and two orders under the vb1 kick's ratio that the row reads, so KLU stays in the kick deck.

## The gain step

The step sets the gain for the following VGA at 0, -6 and -12 dB against high gain at 4 GHz ("frost-balun architecture", "Gain step for the following VGA"). M3 and M4 keep 60 um each of low-Vt device, split into a fixed part of 15 um and eight units (seven of 6 um and unit 7 of 3 um). Each unit is an output device, which drains into outn or outp, and a twin of the same width on the same source, which drains into tapn or tapp past R_D. Exactly one of a unit's pair is on, so d1 and d2 see 60 um of common-gate device in every step, and the output keeps 60, 30 or 15 um: high gain, -6 dB (units 0 to 4 steered) and -12 dB (all eight). Every device has its own C_C from the opposite source and its own 20 kohm feed (`circuit/balancer.sp`); a unit's feeds are switched at their bias end, to vb3buf or to vss, by a small PMOS and NMOS driven from one of the kit's inverters. vb3buf is a buffered copy of vb3 (`circuit/follower.sp`, 19.5 uA at tt and 14.5 pF of MIM on its output), so the charge that a change of step moves does not come from vb3 (G1 in the design review).

### Sizing the units on rc

The plan's formula put -12 dB near a quarter of the current at the output; the fifth review round (H2) found that a fifth gives -13.6 dB on rc, because the feedback changes once the output capacitance stops taking current. A quarter (15 of 60 um) and a half (30 of 60 um) were drawn and read on the resistance extraction, five corners (`signoff sim signoff/lna_rc.toml sparam --samples 0`, the drawing as it stands): the -6 dB step at 4 GHz is -6.28 to -6.52 dB and the -12 dB step -11.86 to -12.61 dB, each within 0.40 dB of flat across 3.0 to 5.0 GHz, on the drawing of commit a66c9b5 (-6.17 to -6.42 dB and -11.48 to -12.28 dB before the fixed part's C_C4 was made smaller, "Centring each step"). The -12 dB step is shallowest at ff_cold. The twins drain into the taps, about R_D's drop above the outputs, so they run at a larger drain voltage than the output devices, and their threshold falls: with L 0.15 the supply current rose 3.9% in the -12 dB step at ff_hot, and the twins now have L 0.16, which holds it within 1.1% at the five corners (supply_current_step, 0.98 to 1.02). L 0.165 left the -12 dB step at ff_cold at -11.14 dB in a copy of the rc netlist, too near its window's edge.

### Centring each step

High gain is centred by C_C4 against C_C3 and by C_O, about 6 fF across the outn side's R_D, which acts through R_D's voltage (H1). In a step R_D's voltage falls to a half or a quarter, and the twins put the rest of the current into the taps. The twins' own C_C ratio acts only while they are on: with C_C4t 12% larger than C_C3t the -12 dB step's phase imbalance at the crossing ff_cold_1v62_rhigh_clow read 4.68 deg on rc, where the output devices' ratio gave 5.85 deg (runs of the twins' L 0.155, before C_D below).

The amplitude imbalance of the steps rises with frequency in every step, 1.2 to 1.3 dB from 2.8 to 4.8 GHz at ss_hot in the -12 dB step on rc. The primary of "frost-balun architecture" ("What every bench shares") is two uncoupled halves, so the common-mode current at the taps meets the reactance of half the primary (1.9 + j24.3 ohm at 5 GHz, against 3.9 + j11.5 ohm for the difference in that step). That current is about the same in high gain and in the steps; in the -12 dB step the outputs' difference is a quarter of high gain's, so the taps' common mode, which both outputs carry, is about five times as large beside it (0.085 of the outputs' difference at 5 GHz, against 0.017 in high gain). A copy of the -12 dB schematic deck with the halves coupled (k = 0.8) halved the rise across the band. The twins' C_C ratio, C_O, capacitance at the taps, every C_C twice or three times as large, the bodies held at AC ground, capacitors from d1 and d2 to the outputs and longer twins moved neither the rise nor the worst figure by more than about 0.3 dB (`doc/attempts/amplitude_imbalance_step_1.md` to `_4.md`).

The fixed part is the only output device left at -12 dB, so its C_C4 shifts that step's outputs as a whole, and high gain by about a quarter as much. C_C4 is now 75% smaller than C_C3 in the fixed part and 20% smaller in the units' output devices, which give high gain back (it was 45% smaller in both). On rc at the five corners (`signoff sim signoff/lna_rc.toml sparam --samples 0 -j 4`) the -12 dB step's amplitude imbalance is 0.63 to 1.07 dB (1.74 dB before), worst at ff_cold, and the -6 dB step's 0.37 to 0.60 dB (0.84 before); high gain reads 0.39 dB at worst on rc (ss_hot) and 0.45 dB on c (ff_cold; `signoff sim signoff/frost-balun.toml sparam --samples 0 -j 4`), and the steps' phase imbalance 0.40 to 2.66 deg. With the rise fixed, no shift brings ss_hot's top and ff_cold's bottom within 0.5 dB together, so the row stays pending with its best figure (`signoff/pending`).

### What high gain pays for the step

The step costs high gain its input match and noise. On the drawing before the step, S11 at ss_hot was -8.97 dB on c and -8.94 dB on rc, and the noise figure 5.26 dB on rc; with the units, twins and follower drawn, S11 read -6.82 dB on c and -7.72 dB on rc, and the noise figure 5.48 dB on rc, with its largest value moved from 3 to 5 GHz (`signoff sim signoff/frost-balun.toml sparam --samples 0` and `signoff sim signoff/lna_rc.toml sparam --samples 0`, `... noise --corner ss_hot --samples 0`).

Copies of the extracted netlists, each changed by a scratch script and rerun with its own deck, located the cost:

| copy (ss_hot) | view | S11 | noise figure |
|---|---|---|---|
| as drawn | c / rc | -6.82 dB / -7.72 dB | 5.48 dB (rc) |
| twins' C_C removed (c), or at 2% of its size (rc) | c / rc | -8.22 dB (c, from -6.98 dB in that copy) | 5.41 dB |
| twins' C_C to vss in place of the opposite source | c | -8.10 dB (from -6.98 dB) | |
| twins' C_C at a quarter of the output devices' (half of now) | rc | | 5.47 dB; the -12 dB step at ff_cold -10.90 dB, out of its window |
| metal and contact resistance of d1 and d2 shorted | rc | | 5.38 dB |

An off twin's gate is held to vss only through its 20 kohm feed, so its C_C and its gate capacitance to its own source (its body is its source) couple d1 to d2. d1 and d2 move in antiphase, which doubles the load of that coupling on each. The rest is in the drawing: the wiring capacitance of d1 rose from 187 to 260 fF and of d2 from 113 to 192 fF on rc, and the resistance from M1's drains to the output devices' sources from 6.4 to 7.5 ohm, since each 1.5 um finger's source contact is 166 ohm against 69 ohm for the 3 um fingers before (a scratch sum of the rc netlist's resistors with each group's terminals joined). At 5 GHz M3's share of F - 1 rose from 0.21 to 0.29, M2's from 0.54 to 0.61 and M1's from 0.95 to 0.99, and d1's and d2's wiring added 0.03 (`python3 -m frost_balun.measure noise` ranking, summed by net with a scratch script).

C_D won back the match. The current of each output splits between R_D, into the primary, and the output node's capacitance to vss, which does not reach the primary; above the band that share grows, and the feedback falls. In copies of the c netlist at ss_hot, 30 fF from each output to vss took S11 from -6.82 to -5.73 dB, and 40 fF across each R_D to -7.72 dB. About 70 fF across each R_D (`circuit/load.sp`, C_O folded into the outn side's) was drawn, at the cost of about 1.2 dB of gain at 4 GHz, and C_C4 went from 28% to 39% smaller than C_C3 to recentre the amplitude imbalance, which C_D had tilted up with frequency (0.60 dB at ss_hot on rc in a copy): S11 at ss_hot was then -8.39 dB on c and -8.86 dB on rc, and the amplitude imbalance 0.39 dB on rc (0.46 dB on c at ff_cold), with the twins' L at 0.155. The noise figure moved by 0.002 dB (5.482 dB; 5.445 dB once the twins' L went to 0.16, when the worst of the nf_mismatch row's 30 samples read 5.576 dB against 5.5).

The noise was then taken at its largest term. At 5 GHz M2's noise reaches the output through d1, against C_B and M2's gate; with the step's capacitance on d1 the noise figure peaks at 5 GHz, where C_B now helps, though at 3 GHz it had not ("Sensitivities of the rc noise figure"). In copies of the rc netlist twice C_B took 0.09 dB off the noise figure at ss_hot and R_F in five legs 0.02 dB, for 0.23 and 0.47 dB of S11 on c; C_C4 10% smaller recentred the amplitude imbalance. C_B was drawn twice as wide over the free room left of it (3.2 pF, `circuit/cs_stages.sp`), with its bottom plate tied to d1's bar in 2 um tabs along its top edge, R_F in five legs (20.3 ohm) and C_D at about 100 fF a side. On rc at ss_hot (`signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 30`) the noise figure is now 5.365 dB and the 30 samples read 5.245 to 5.529 dB, one over 5.5. The worst sample draws 6.99 mA against 7.35 mA nominal: near this point the noise figure moves about 0.033 dB for each 1% of branch current, so the spread of the bias (the supply_current_spread row) sets the samples' reach, and the power row leaves no current to buy it back. A wider d1 riser cost 0.008 dB in a run of the drawing, its capacitance outweighing its resistance, and was not kept. S11 at ss_hot is now -7.91 dB on c (worst of 30 samples -7.62 dB) and -8.37 dB on rc, the amplitude imbalance 0.42 dB and the phase imbalance 0.48 deg on rc (`signoff sim signoff/lna_rc.toml sparam --samples 0`, `signoff sim signoff/frost-balun.toml sparam --corner ss_hot`).

The C_C4 of the step's centring ("Centring each step") then added 0.004 dB: in `signoff run signoff/lna_rc.toml` on the drawing of commit a66c9b5 the noise figure at ss_hot is 5.369 dB and the 30 samples read 5.249 to 5.533 dB, three over 5.5 (two of them by less than 0.001 dB). Against the drawing before the step (5.26 dB), high gain now costs 0.109 dB of noise figure at ss_hot on rc, 0.009 dB over the 0.1 dB allowed (`high_gain_noise_cost` in `signoff/pending`); C_B and R_F would also have lowered a drawing without the step. The nf_margin row's records (the seven wiring attempts and these four) stand in its `out_of_reach`: the row is held 0.3 dB inside the specification's 5.5 dB, which the nominal figure meets. The nf_mismatch row stays pending with its figure, 5.533 dB in the worst of 30 samples (5.529 dB before the centring), and the attempts are in `doc/attempts/nf_step_cost_1.md` to `_4.md`.

### The gain-step walk

gain_ctrl (`logic/gain_ctrl.sv`) takes a new code on a clock edge with load high and walks to it from where it stands. The plan moved a unit a clock, with the twin that takes over turned on a clock before its partner lets go. On the step-change bench (`bench/stepchange.sp`: the whole LNA on the capacitance extraction, no tone, gain_ctrl's RTL in Icarus through ngspice's d_cosim driving the kit's inverters as transistors, a walk from high gain to -12 dB and back) that moved the common mode at the mixer's gates by 127 mV at ss_hot, against 100 mV: R_D's drop falls by about 0.3 V at -12 dB, and a unit a clock ramps the outputs faster than the mixer gate's 21 ns feed follows. The walk now moves half a unit a clock: one clock the unit's twin turns on, the next its output device lets go. High gain to -6 dB takes 10 clocks (80 ns at 125 MHz) and to -12 dB 16 clocks (128 ns), and the common mode moved 87 mV at ss_hot. The units are held in their own registers, so a new code in mid-walk turns back from where the walk stands, and the registers are clocked only during a walk, through the kit's clock gate.

The planted fault `gain_ctrl_twin_late` (`tests/faults/gain_ctrl_twin_late.patch`) turns each output device off, in a walk up, on the same clock as its twin turns on, so the unit has no clock with both on; the logic bench's reference model of the walk catches it (logic_bench row).

### Records of the step outside CI

`make records` runs these on the drawing as it stands. The figures below are from one run of each of its four commands on the drawing of commit a66c9b5, run side by side (the crossing's with `-j 3`), with no CI run sharing the machine.

Settling (`signoff sim bench/records.toml settling --corner tt`, c extraction): a -40 dBm tone at 4 GHz through a walk from high gain to -12 dB, with gain_ctrl's RTL through d_cosim. The amplitude is the tone's 4 GHz component of the differential output over 16 periods, with the time step held under 10 ps in each measuring window. 150 ns after the walk's last clock (busy falls at 172.1 ns) the output is within 0.0073 dB of its final amplitude, against 0.5 dB, and the step is -12.42 dB.

Reset in a step (`signoff sim bench/records.toml resetstep --corner ss_cold,ss_hot -j 2`, c extraction): the same walk to -12 dB, then rst_n low at 330 ns, which clears gain_ctrl's registers and puts all eight units back at once.

| figure | ss_cold | ss_hot |
|---|---|---|
| common mode at the mixer's gates, largest move | 146.1 mV | 199.3 mV |
| d1 less M1's Vdsat, least (194 mV and 255 mV before) | 9.0 mV | 25.8 mV |
| vb3buf dip | 29.4 mV | 100.6 mV |
| vb3 dip | 0.76 mV | 3.33 mV |

Against a walk's 100 mV at the mixer gate, a reset in a step moves the common mode about one and a half to two times as far, and d1 keeps only 9 mV above M1's Vdsat at ss_cold (it went 2.4 mV below on the drawing before the step's centring), which is why reset is for power-up only (design review, H3): a return to high gain in use is code 00 with a load, which walks. The datasheet's pin table says so.

IIP3 in the -12 dB step (`signoff sim signoff/frost-balun.toml iip3 --corner tt --at gain_step=2`, c extraction): -4.19 dBm, with an IM3 slope of 3.04 (-4.37 dBm before the centring). "frost-balun architecture" ("Gain step for the following VGA") expected at least 6 dB above high gain's (-4.95 dBm in the CI run); it is about the same, because the step acts after M1 and M2, whose third-order products set the intercept, so a step lowers the output's products and the wanted tone alike.

Mismatch in the -12 dB step at the worst phase crossing (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --at gain_step=2 --samples 30 -j 3`, rc extraction, signoff's fixed seeds): ff, 1.62 V, -40 C, resistors high and capacitors low was the crossing with the most phase imbalance in the design review's a = 0.2 runs (4.69 deg). The figures of each sample are those its sparam post step printed (`post.log` in each sample's folder), read for the 30 samples:

| figure | nominal | least of 30 | mean | greatest of 30 | limit |
|---|---|---|---|---|---|
| phase imbalance, worst in band | 0.81 deg | 0.14 deg | 1.01 deg | 1.95 deg | 5 deg |
| amplitude imbalance, worst in band | 1.16 dB | 1.04 dB | 1.17 dB | 1.38 dB | 0.5 dB |
| step at 4 GHz | -12.16 dB | -12.21 dB | -12.16 dB | -12.07 dB | -12 +/- 1 dB |
| S11, worst in band | -13.51 dB | -14.02 dB | -13.38 dB | -12.71 dB | -7 dB |

The phase holds in every sample, with 3 deg of room; the amplitude imbalance misses 0.5 dB in the nominal run and in all 30 samples, as it does at the five corners on rc (the `amplitude_imbalance_step` row, pending with its attempts). Before the fixed part's C_C4 was made smaller this crossing read 1.68 deg and 0.87 dB (samples 1.03 to 2.66 deg and 0.66 to 1.02 dB): the centring moved the fast cold corners' amplitude down, as at ff_cold among the five. signoff judges every row of `bench/crossings_rc.toml` at the one crossing and step given, so the command exits 1: on the amplitude imbalance rows, and on the gain, supply-current and -6 dB step rows, which are meant for high gain, for tt and for the -6 dB step (the gain row's 8 dB is high gain's least; the -12 dB step reads 7.90 dB here). `make records` runs it last for that reason.

### Planted fault in the step

`fixed_part_small` (`tests/faults/fixed_part_small.patch`) draws and netlists the fixed part of M3 and M4 with 6 fingers (9 um) in place of 10. The -12 dB step at ff_cold falls to -13.70 dB on rc (`patch -p1` on a copy, `make gds`, DRC and LVS pass, `signoff sim signoff/lna_rc.toml sparam --corner ff_cold --at gain_step=2 --samples 0`), outside step_12db's window, which catches it in `signoff/lna_rc.toml`. The model reads the same extracted devices: its gain at 4 GHz in the -12 dB step at tt moves from 9.16 to 6.42 dB, and it still meets the transistors within 0.04 dB (`signoff sim signoff/frost-balun.toml model --corner tt --at gain_step=2 --samples 0`, c extraction; both runs on the drawing with C_D and the twins' L at 0.16, before the larger C_B). This is the circuit fault that moves a figure of the model and is caught; `fault_model_figure` stays a listed miss ("Planted fault in a model figure").

## Time of a CI run

`.ci/run` on a fresh clone, with an empty home folder, took 33 minutes before the RF rows moved to the rc extraction: `make test` and `make gds` took seconds, `signoff/core.toml` about 1 minute, the specification rows of `signoff/frost-balun.toml` 7.3 minutes and its planted faults 25 minutes. The faults' time was the kick bench's. signoff plants the faults side by side, one thread each, and gives each fault's own `signoff run` `-j` of the run's cores over the number of faults, at least one (read from signoff's source, since `signoff help` says only "cores to use"); `.ci/run` gives no `-j`, so signoff takes all 8 cores, and each of the five faults gets one. `startup_missing_kick` therefore ran the kick bench's five corners one after another, about 4.5 minutes each. It still does (its five runs ended 30 to 35 s apart in the run below), but a run now takes about 35 s ("Kick response").

Measured on the machine while other work shared it, each part with the commands as `.ci/run` gives them except `-j 2` and `--out`; CPU is user plus system time of the whole command:

| part | wall | CPU | where it goes |
|---|---|---|---|
| `make test` | 2.8 s | 6.1 s | |
| `make gds` | 1.5 s | 1.3 s | |
| `signoff run signoff/core.toml -j 2` | 22.0 min | 43.8 min | DRC 11 s, LVS 6 s, extraction 14 s; rc benches 43 minutes of run time: noise 35 runs (5 corners and 30 samples at ss_hot) of 66 s each, 12 s of ngspice and 54 s of its post step; sparam 35 runs of 7.5 s; core 5 runs of 3.6 s; the LVS fault 4 s |
| `signoff run signoff/frost-balun.toml -j 2` | 11.7 min | 22.5 min | specification rows 532 s; faults 170 s, of which the kick fault 167 s and mirrors_startup_missing 110 s |

One run of each bench at tt on c, with KLU where the deck sets it (the ngspice run's wall time; the post steps take 0.5 to 0.6 s, noise's 5.6 s): operating 1.1 s, sparam 1.4 s, mismatch 1.2 s, startup 0.3 s, tran 14.6 s, biasstart 24.8 s, iip3 76.9 s, kick 36 s (33 to 39 s over the corners), noise 1.4 s, resnoise 4.3 s, model 3.7 s. On rc: core 3.0 s, sparam 5.6 s, noise at ss_hot 10 s of ngspice and 52 s of post step (`signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`).

What KLU and the kick bench save in a CI run: the kick bench's ten runs (five for its row, five for the fault) drop from about 200 s to about 35 s each, 27 CPU-minutes, and the fault's chain drops from about 22 minutes of wall time to 2.8. KLU saves about 10 s on each of the 35 rc sparam runs (6 CPU-minutes) and 1 to 2 CPU-minutes on tran, biasstart and iip3.

Estimate for a whole `.ci/run` on 8 cores, from the two whole runs above at `-j 2`: package installation (not measured) and `make test` and `make gds` (5 s); `signoff/core.toml` about 6 minutes (31 s of DRC, LVS and extraction, then 43 minutes of bench runs, none longer than 102 s, over 8 cores); `signoff/frost-balun.toml` about 6 minutes (its specification rows, about 18 core-minutes, in about 2.5 minutes with iip3's 77 s the longest run; then the faults side by side, the kick fault's 2.8 minutes the longest). That is about 12 minutes and 67 CPU-minutes, against 30 minutes and 150 CPU-minutes aimed at. The runs above shared the machine with other work, so they read high rather than low.

The rc noise samples were the largest part: 35 runs of about 66 s made 38 of the 67 CPU-minutes, and 31 of those were the noise post step, whose first search for names that extend other names compared every pair of the 73,737 names in the rc netlist's `.noise` listing. The listing that matches whole names (E8) reads the same file in 0.8 s (`python3 -c "from frost_balun import measure; measure.noise_ranking('build/signoff/core.sim.noise/spec/noise/ss_hot')"`, 22,346 elements adding up to F - 1 = 5.697 on the drawing of the design review), so an rc noise run now takes about 15 s.

The last whole `.ci/run` (a fresh clone of commit a66c9b5, the gain step with its centring, with an empty home folder and the shared folder beside it, alone on the machine; `/usr/bin/time -v` of the whole script) took 23.4 minutes of wall time and 132.0 CPU-minutes (127.8 user, 4.2 system), against 30 minutes and 150 CPU-minutes; its largest process held 1.5 GB. Package installation, `make test`, `make gds`, `make logic-cosim` and `make gatefix` took 35 s together. The four configurations then ran side by side, each with its share of the 8 cores (`-j 4` for `signoff/lna_rc.toml`, 3 for `signoff/frost-balun.toml`, 1 for the others): with signoff's default of every core each, the kick bench's LNA copies (about 1.5 GB each) ran out of the machine's 23 GB of memory in an earlier run. `signoff/core.toml` ended 2.2 minutes after the start of the four (DRC 32 s, LVS 12 s, extraction 49 s, specification rows 123 s, fault 7 s), `signoff/frost-balun.toml` and `signoff/lna_gatefix.toml` had ended after 18.3 minutes (specification rows 734 s and faults 365 s; 90 s), and `signoff/lna_rc.toml` after 22.8 minutes (specification rows 1229 s, faults 137 s). The step rows at their `.param` values, the step-change bench through d_cosim at five corners in both directions and the 30 rc noise samples are most of the time the gain step added. The run before it, of commit 2deda3c while `make records` shared the machine, took 24.4 minutes and 135.7 CPU-minutes.