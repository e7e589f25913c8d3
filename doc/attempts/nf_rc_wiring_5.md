# Noise figure on the rc extraction, attempt 5: R_B2's head joined to M2's feeder on met1

**Change.** In `layout/lna_core.py`, `draw_rf`, R_B2's upper head (g2) joined the foot of M2's gate feeder through a met1-met4 stack 2.0 by 1.9 um over the head and a met4 box 2.4 by 6.1 um from the stack up into the feeder. Both are gone: a met1 jog, 0.6 um high from x = 95.0 to the head's right edge and then 0.41 um wide from the head up into the feeder's met1 0.5 um above its foot, joins the head's met1 to the feeder. The jog stays left of the feeder's right edge (x = 95.41), 0.3 um from the p-tap's met1 below M2's rows. The stack over R_B2's lower head (vb2) and vb2's met4 down to its stub are as they were. R_B2 is only on M2's side, so the halves' mirror images (M1 | M2, M3 | M4, the collectors and columns) are untouched, and nothing on M1's side moved.

**Why.** The whole of g2 to vss on the c extraction is one card, the substrate capacitance of g2's node (52.13 fF; `flat.ext` of the extraction): M2's gate poly (136 um2, 1045 um of edge), li (56 um2) and met1 (121 um2) of its buses and feeder, and 919 um2 of met4, most of it C_B's top plate over its own bottom plate. The buses and the feeder set M2's gate resistance; the met4 from C_B to the feeder carries the signal. R_B2 carries only the gate's bias, no signal current, so the metal joining its head can be as narrow as the rules allow without adding resistance to an RF path.

**Commands** (from /work/wt-cap):
- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`, and the same with `--corner ss_hot` and `--corner ss_cold` (ss_cold with `--out build/scratch/sp_cold`)
- c: `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`, and the same with `--corner tt`
- capacitance by net pair: `signoff extract signoff/frost-balun.toml lna_core`, the C cards of build/extracted/lna_core.spice summed by net pair (scratch script, not kept)

"Before" is the drawing at fe1354b, measured with the same commands.

**Figures**

| figure | view | before | after |
|---|---|---|---|
| nf_max_db, ss_hot | rc | 5.568 dB | 5.565 dB (5.5645) |
| nf at 4 GHz, ss_hot | rc | 5.137 dB | 5.135 dB |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.746 mA | 7.746 mA |
| gain, least, tt | rc | 20.066 dB | 20.068 dB |
| S11, largest, tt | rc | -10.304 dB | -10.307 dB |
| amplitude imbalance, tt | rc | 0.161 dB | 0.161 dB |
| phase imbalance, tt | rc | 1.870 deg | 1.865 deg |
| supply current, ss_hot | rc | 7.424 mA | 7.424 mA |
| gain, least, ss_hot | rc | 20.438 dB | 20.440 dB |
| S11, largest, ss_hot | rc | -8.420 dB | -8.422 dB |
| amplitude imbalance, ss_hot | rc | 0.402 dB | 0.402 dB |
| phase imbalance, ss_hot | rc | 1.455 deg | 1.450 deg |
| amplitude imbalance, ss_cold | rc | 0.213 dB | 0.213 dB |
| phase imbalance, ss_cold | rc | 1.898 deg | 1.893 deg |
| nf_max_db, ss_hot | c | 4.992 dB | 4.990 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.222 dB | 5.221 dB |
| S11, largest, ss_hot | c | -8.127 dB | -8.132 dB |
| amplitude / phase imbalance, ss_hot | c | 0.253 dB / 0.292 deg | 0.254 dB / 0.294 deg |
| S11, largest, tt | c | -10.405 dB | -10.409 dB |
| amplitude / phase imbalance, tt | c | 0.274 dB / 0.911 deg | 0.274 dB / 0.907 deg |
| g2 to vss | c | 52.13 fF | 50.86 fF |
| g2 to rfin | c | 0.27 fF | 0.18 fF |
| d1 to vss | c | 56.39 fF | 56.39 fF |
| M1's / M2's gate, hand count (build/layout/lna_core.figures) | | 0.936 / 0.837 ohm | 0.936 / 0.837 ohm |

DRC and LVS: both pass (`signoff run -j1 signoff/core.toml --only drc,lvs`).

**Verdict.** Kept. g2 to vss falls by 1.27 fF and the noise figure on rc at ss_hot by 0.0035 dB, to 5.5645 dB, still over the 5.5 dB limit. Every other figure run moves by at most 0.005 dB or 0.005 deg, and the supply current does not move. What remains of g2's capacitance to vss is M2's gate buses and feeder, which set its gate resistance, and the met4 that carries the signal from C_B; what remains of d1's is C_B's and C_C4's bottom plates (the second not to be trimmed, attempt 4) and M1's drain wiring, which sets the drain's resistance and so the supply current.
