# Noise figure on the rc extraction, attempt 2: rfin's via4 stack, and the vss columns widened below R_F

**Change** (`layout/lna_core.py`, `draw_rf`), on top of attempt 1:
- rfin: the stack that takes rfin from C_in's met3 tab up to the met5 route was 2.5 by 3.0 um. That holds one via4 cut, and Magic counts 0.38 ohm a cut. It is now 5.0 by 3.2 um (x 89.0 to 94.0, the height of the met5 run) and holds six cuts. The met3 tab and the met5 run are stretched to meet it. The cuts stay 1.7 um from C_in's capm.
- vss: each return column (x 13.3 to 22.9 on the M1 side, mirrored on the M2 side) is widened below R_F, over y 0 to 41.0, to x 8.0 to 29.0 on met3 and met5. The met4 is left out between x 23.0 and 25.7: on the M2 side that gap keeps clear of vb2's met4 stub (x 94.7 to 96.7), and the M1 side mirrors it. A first drawing of this change put a 0.1 um stack at the column's edge. `Drawing.cuts` always places at least one cut, so that stack's via4 landed on vb2's stub and shorted vb2 to vss; LVS caught it. A met4 spacing of 0.3 um to the stub then failed m4.5ab/met4.5b (0.4 um beside met4 wider than 3 um); the met4 now starts at 25.7.

**Why.** With rfin shorted in a copy of the rc netlist, nf_max_db at ss_hot fell by 0.145 dB, more per ohm than any other net. Magic extracts rfin as one resistor of 1.288 ohm from the pin to C_in's plate. By hand, 0.38 ohm of that was the single via4 cut. Shorting vss gave 0.356 dB. In Magic's network, vss from M1's sources to the pin was 0.997 ohm: 0.61 ohm in the source strips (65.71 ohm a strip), 0.30 ohm of route and 0.09 ohm of via2 and strap. Of the route, 0.21 ohm was the return column (Magic takes its met3 to met5 stack as about met5 alone).

Before this attempt I also tried the source-strip change of attempt 1 on M1 and M2 (`full=True` in `_rf_cs`). It took nf_max_db at ss_hot from 6.008 to 5.992 dB on rc. On c it raised nf_max_db at ss_hot from 5.234 to 5.259 dB and nf_gate_db to 5.496 dB, against the nf_gate_resistance row's 5.5 dB. It added 2.8 fF between g1 and vss and 2.4 fF between d1 and vss. It was reverted before this attempt's figures were taken, so it is not recorded as an attempt.

**Commands** (from /work/wt-wire):
- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`, and the same with `--corner ss_hot` and `--corner ss_cold`
- c: `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`, and the same with `--corner tt` and `--corner ss_cold`; `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`
- `signoff extract signoff/frost-balun.toml lna_core` for the capacitance by net pair; Magic's `flat.res.ext` for the resistances (scratch scripts, not kept)

"Before" is attempt 1 (commit 6a3577d). The first row also gives the drawing at dd57947.

**Figures**

| figure | view | dd57947 | before (attempt 1) | after |
|---|---|---|---|---|
| nf_max_db, ss_hot | rc | 6.034 dB | 6.008 dB | 5.957 dB |
| of which rfin's stack alone (vss columns not yet drawn) | rc | | 6.008 dB | 5.968 dB |
| gain, least, tt | rc | 20.189 dB | 20.243 dB | 20.300 dB |
| S11, largest, tt | rc | -10.951 dB | -11.107 dB | -11.234 dB |
| amplitude imbalance, tt | rc | 0.346 dB | 0.304 dB | 0.305 dB |
| phase imbalance, tt | rc | 3.941 deg | 4.120 deg | 4.091 deg |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.675 mA | 7.736 mA | 7.756 mA |
| gain, least, ss_hot | rc | 20.586 dB | 20.651 dB | 20.704 dB |
| S11, largest, ss_hot | rc | -8.409 dB | -8.555 dB | -8.411 dB |
| amplitude imbalance, ss_hot | rc | 0.494 dB | 0.458 dB | 0.459 dB |
| phase imbalance, ss_hot | rc | 4.267 deg | 4.459 deg | 4.433 deg |
| S11 / amplitude / phase, ss_cold | rc | -8.561 dB / 0.335 dB / 4.614 deg | -8.735 dB / 0.291 dB / 4.809 deg | -8.583 dB / 0.291 dB / 4.781 deg |
| S11, largest, ss_hot | c | -7.922 dB | -7.904 dB | -7.886 dB |
| phase imbalance, ss_hot | c | 2.908 deg | 2.912 deg | 2.912 deg |
| amplitude imbalance, ss_hot | c | 0.298 dB | 0.302 dB | 0.302 dB |
| S11 / phase, tt | c | -11.379 dB / 2.989 deg | -11.368 dB / 2.992 deg | -11.387 dB / 2.992 deg |
| S11 / phase, ss_cold | c | -8.133 dB / 3.181 deg | -8.118 dB / 3.188 deg | -8.097 dB / 3.188 deg |
| nf_max_db, ss_hot | c | 5.233 dB | 5.234 dB | 5.240 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.470 dB | 5.471 dB | 5.477 dB |
| rfin, pin to C_in (Magic, one resistor) | rc | 1.288 ohm | 1.288 ohm | 0.913 ohm |
| vss, M1's sources to the pin (Magic) | rc | 0.997 ohm | 0.997 ohm | 0.933 ohm |

Capacitance added (c, summed by net pair): vb2 to vss 15.6 fF (the columns over vb2's stub), g1 to vss 0.69 fF, rfin to vss 0.50 fF, fb to vss 0.38 fF.

DRC and LVS: both pass (`signoff run -j1 signoff/core.toml --only drc,lvs`).

**Verdict.** Kept. On rc, the noise figure at ss_hot falls by 0.051 dB (0.040 dB from rfin's stack, 0.011 dB from the columns), and the gain by 0.05 to 0.06 dB at tt and ss_hot. The imbalances on rc barely move. On rc, S11 at ss_hot and ss_cold goes back to about its dd57947 value: with less series resistance at the input, S11 at 5 GHz rises by 0.15 dB. On c, S11 at ss_hot rises by 0.018 dB to -7.886 dB, and the noise figure by 0.006 dB. That leaves nf_gate_db 0.023 dB under its 5.5 dB row, which limits any further capacitance on the input. The supply current on rc at tt, 7.756 mA, is now 0.004 mA under the row's 7.76 mA limit. Lower resistance in the drains of M1 and M2 (attempt 1) and in their sources (this attempt) raises the branch current on rc above the c view's 7.61 mA, and the replica does not follow it.
