# Design notes

These notes give the reasons behind the first-cut sizes of frost-balun and each design failure met on the way, with its cause and fix. Figures name the run that made them. "Schematic" means the project's netlists under `signoff sim`. "Scratch" means a throw-away ngspice deck of the core with ideal bias sources, which was not kept in the project.

## Input network and coils

The coils, C_in and R_F were chosen once, at tt, and are now fixed in `bench/fixture.sp`, `circuit/cs_stages.sp` and `circuit/load.sp`.

1. gm1 and cgs1 were taken from a plain ngspice operating point of M1 as first drawn (W 400 um in 2 um fingers, L 0.15 um, gate 0.78 V, drain 0.45 V, tt, 27 C): gm1 49 mS at 3.49 mA and cgg 286 fF.
2. Equations (7) to (11) of the reference's Section II, as coded in `frost_balun/model.py`, were searched for the flattest S11 in band: `python3 -m frost_balun.model derive 0.049 0.286e-12 87`. It gives L_g 1.0 nH, C_in 5 pF, R_F 78 ohm, L1 7.0 nH, L2 3.9 nH and k 0.55, with S11 below -30 dB from 3 to 5 GHz by the equations.
3. On transistors (scratch, tt) those values gave S11 of -14.0 dB or better and at least 17.4 dB of gain, but a noise figure of 5.7 to 5.8 dB, which leaves nothing for the corners against the 5.5 dB limit.
4. The values were then refined by a Nelder-Mead search on the transistor-level core (scratch, tt), which minimised the largest noise figure in band while holding S11 at -11.5 dB or better and the gain at 13 dB or more. It moved the design into the regime where R_F is small against the secondary's reactance, so the secondary returns a current close to M/L2 times the primary current. This is current feedback with no lossy element, which sets Re(Z_in) near 1/(gm1 n k) for a broadband resistive input.

The fixed values are L_g 1.73 nH, L1 1.55 nH, L2 7.0 nH, k 0.574, C_in 2.0 pF and R_F 18.5 ohm. With them the schematic at tt gives S11 of -10.3 dB or better in band (`make typ`). The equations of the reference do not hold in this regime, because equation (8) takes the split of the input current between R_F and cgs as a high-pass of R_F and cgs, which vanishes for small R_F. The model bench will need the fuller network of the architecture's model section.

## Balancer width

The architecture asked for M3 and M4 as wide as M1. In a scratch run at tt with M3 and M4 of 400 um, the balancer left 1.45 dB and 11.8 deg of imbalance at 5 GHz, and a larger C_C (up to 10 pF) did not help.

The cause is that the swings at d1 and d2 are far from opposite. M2 must copy M1's current, so d1 swings about as much as the gate of M1, while d2 barely moves when gm2 equals gm3. Every term that depends on the source voltage alone (cdb, gds and any body effect) then feeds the two outputs differently. The swings become opposite when gm2 is about twice gm3.

M3 and M4 were therefore made narrow, 40 um of nfet_01v8_lvt, which brought the scratch result to 0.17 dB and 2.1 deg. A scratch sweep of their width from 40 to 200 um showed the imbalance rising steadily with width. On the schematic at tt, gm3 is 17.7 mS against 50.3 mS for gm2 (operating point with device probes, not a bench of the project). The low-threshold device keeps vb3 low enough for its PMOS source at ss_cold. On the schematic, the `operating` bench gives vb3 of 1.21 V at ss_cold and leaves at least 0.25 V across the vb3 source PMOS at every corner.

## Body effect in the balancer

With the bodies of M3 and M4 at vss, the scratch run at tt gave 28.6 deg of phase imbalance against 11.8 deg with each body on its source. On the present schematic, a copy with the bodies at vss gave 0.34 dB and 4.79 deg at tt (`signoff sim ... sparam --corner tt`), against 0.11 dB and 2.71 deg with the bodies on their sources. The cause is the gmb term, which adds -gmb (v1 + v2) to the sum of the two drain currents. M3 and M4 now sit in isolated p-wells in deep n-well, each body tied to its own source, and the balancer gained a vdd port for the deep n-well. The p-well junction of each is estimated in the netlist.

## Gate resistance

The kit's MOS models carry no gate resistance. M1 and M2 are drawn as 2 um fingers contacted at both ends, and `cs_stages` carries the estimated gate and route resistance (0.6 ohm for M1, 0.4 ohm for M2). With 27 ohm in place of the 0.6 ohm, as for 10 um fingers contacted at one end, a copy of the schematic gave a noise figure of 6.71 dB at tt and 8.04 dB at ss_hot (`signoff sim ... noise`), against 4.13 dB and 5.23 dB.

## Bias

An L 0.15 um replica at Vds 0.78 V carries about 37% more current per width than M1 at 0.4 V, so a plain diode replica left M1 about 1 mA short. The M1 replica in `mirrors` is therefore cascoded by a copy of M3 whose gate is at vb3, which holds its drain at the voltage of d1.

The branch current was raised from the budget's 3.3 mA to 3.5 mA, and M1 widened from 400 to 440 um, because the scratch search showed the largest in-band noise figure at tt falling from 5.0 dB to 4.6 dB between 3.3 and 3.6 mA a branch, and the noise figure at ss_hot is the row closest to its limit. This puts the power at tt 0.64 mW over the budget's 12.6 mW target, inside the 14 mW limit.

After M1 was widened to 440 um, the replica still trimmed for the earlier size gave 3.73 mA per branch and 14.04 mW at tt. The replica's PMOS source was cut from 460 um to 432 um, which gives 3.50 mA per branch and 13.24 mW (`tran` bench, tt).

The constant-gm reference sets iref near 1/(mu R_S^2), so iref runs from 68.5 uA at ss_cold to 140.8 uA at ff_hot, and the branch currents follow. gm1 stays between 42 and 61 mS (`operating` bench), and R_D tracks R_S, so the gain stays between 18.5 and 19.5 dB. The supply power at ff_hot is 20.9 mW, which the specification does not bound.

The 100-sample mismatch run at tt gives a supply current from 5.5 to 9.3 mA (sigma 0.8 mA), mostly from the small replica devices in `mirrors`. No row fails on it, since the power row is judged at tt without mismatch, but the replicas should be enlarged before release.

## Start-up of the bias

The cascode bias of the M1 replica in `mirrors` has a zero-current state. Forced into it at ss_cold, the block stayed dead (vb1 0.018 V) until a start-up leg of about 0.5 uA was added (scratch run of the block). A scratch ramp of the whole LNA's supply over 1 ms reached the operating current at ss_cold and ff_cold, but stopped on 'timestep too small' at tt and ss_hot, so the start-up of the whole bias is not shown yet and stands on the pending list.

## Checks of the benches

A lone res_high_po gives exactly the noise of an ideal resistor of the same value in `.noise` at every corner (`resnoise` bench, noise_ratio 1.000), so the kit's poly resistors make their thermal noise and the noise figures can be trusted on that count.

The sparam deck sees the outputs through 10 nF bench capacitors, because a port keeps its 50 ohm at DC. Its operating point gives outp at 1.4586 V and 1.044 V across M4 at tt, equal to the tran deck's operating point (`signoff sim ... sparam --corner tt` and `tran --corner tt`).

The tran deck first failed to measure power, because the supply node was not saved for the transient. It now saves it.
