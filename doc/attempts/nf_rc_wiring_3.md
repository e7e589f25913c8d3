# Noise figure on the rc extraction, attempt 3: rfin crosses to C_in higher up, on a shorter and wider route

**Change** (`layout/lna_core.py`, `draw_rf`), on top of attempt 2. rfin's met5 route from the pin runs down the block's right edge and then across to a stack onto C_in's bottom plate. It crossed at y 44.4 to 47.6 (mid-height of the plate's right edge). It now crosses at y 58.0 to 61.2 (`yin`), near the plate's upper corner, which shortens the route down the edge by 13.6 um. The route is widened from 6.0 to 6.8 um (x 111.1 to 117.9), so that its met5 area stays about what it was. The M2-side vss column's met5 break round the crossing moves up with it (`vy1, vy2 = yin - 1.6, yin + 4.8`), and the M1 side mirrors it. The new crossing passes between vb2's met4 stub (which ends at y 55.2) and R_B2's g2 stack (from y 64.4); the old one passed over the stub.

**Why.** After attempt 2, rfin was still 0.913 ohm (Magic, one resistor), and shorting it in a copy of the rc netlist gave 0.10 dB of nf_max_db at ss_hot. About 0.54 ohm of it was the 6 um met5 down the edge. Widening that route alone costs the c view: its met5 over the substrate adds to rfin's capacitance, and nf_gate_db on c at ss_hot was only 0.023 dB under its row. A shorter route gives both less resistance and less area.

**Commands** (from /work/wt-wire):
- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`, and the same with `--corner ss_hot` and `--corner ss_cold`
- c: `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`, and the same with `--corner tt` and `--corner ss_cold`; `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`
- `signoff extract signoff/frost-balun.toml lna_core` for the capacitance by net pair; Magic's `flat.res.ext` for the resistances (scratch scripts, not kept)

"Before" is attempt 2 (commit 4ad756a). The first column is the drawing at dd57947, before attempt 1.

**Figures**

| figure | view | dd57947 | before (attempt 2) | after |
|---|---|---|---|---|
| nf_max_db, ss_hot | rc | 6.034 dB | 5.957 dB | 5.932 dB |
| gain, least, tt | rc | 20.189 dB | 20.300 dB | 20.303 dB |
| S11, largest, tt | rc | -10.951 dB | -11.234 dB | -11.204 dB |
| amplitude imbalance, tt | rc | 0.346 dB | 0.305 dB | 0.305 dB |
| phase imbalance, tt | rc | 3.941 deg | 4.091 deg | 4.095 deg |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.675 mA | 7.756 mA | 7.754 mA |
| gain, least, ss_hot | rc | 20.586 dB | 20.704 dB | 20.706 dB |
| S11, largest, ss_hot | rc | -8.409 dB | -8.411 dB | -8.393 dB |
| amplitude imbalance, ss_hot | rc | 0.494 dB | 0.459 dB | 0.458 dB |
| phase imbalance, ss_hot | rc | 4.267 deg | 4.433 deg | 4.437 deg |
| S11 / amplitude / phase, ss_cold | rc | -8.561 dB / 0.335 dB / 4.614 deg | -8.583 dB / 0.291 dB / 4.781 deg | -8.569 dB / 0.291 dB / 4.785 deg |
| S11, largest, ss_hot | c | -7.922 dB | -7.886 dB | -7.903 dB |
| phase imbalance, ss_hot | c | 2.908 deg | 2.912 deg | 2.913 deg |
| amplitude imbalance, ss_hot | c | 0.298 dB | 0.302 dB | 0.302 dB |
| S11 / phase, tt | c | -11.379 dB / 2.989 deg | -11.387 dB / 2.992 deg | -11.336 dB / 2.994 deg |
| S11 / phase, ss_cold | c | -8.133 dB / 3.181 deg | -8.097 dB / 3.188 deg | -8.121 dB / 3.190 deg |
| nf_max_db, ss_hot | c | 5.233 dB | 5.240 dB | 5.228 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.470 dB | 5.477 dB | 5.465 dB |
| rfin, pin to C_in (Magic, one resistor) | rc | 1.288 ohm | 0.913 ohm | 0.781 ohm |
| vss, M1's / M2's sources to the pin (Magic) | rc | 0.997 / 1.000 ohm | 0.933 ohm / not computed | 0.938 / 0.940 ohm |
| d1 / d2, M1's or M2's drains to M3's or M4's sources (Magic) | rc | 9.33 ohm each | 6.41 ohm each | 6.41 / 6.41 ohm |

The fast corners, rc only, dd57947 against this attempt (`signoff sim signoff/lna_rc.toml sparam --corner ff_hot --samples 0`, and the same with `--corner ff_cold`). At ff_hot: gain 20.106 to 20.230 dB, S11 -12.765 to -13.055 dB, amplitude imbalance 0.411 to 0.372 dB, phase imbalance 3.743 to 3.882 deg, supply current 10.914 to 11.045 mA. At ff_cold: gain 19.629 to 19.761 dB, S11 -13.422 to -13.767 dB, amplitude imbalance 0.271 to 0.222 dB, phase imbalance 4.032 to 4.174 deg.

Capacitance (c, summed by net pair) against attempt 2: rfin falls by 2.18 fF in all (rfin to vb2 -1.08 fF, rfin to vss -0.97 fF, rfin to vdd -0.16 fF). rfin to g2 rises by 0.11 fF, and g1 to vss falls by 0.08 fF.

DRC and LVS: both pass (`signoff run -j1 signoff/core.toml --only drc,lvs`).

**Verdict.** Kept. On rc, the noise figure at ss_hot falls by 0.025 dB. The c view gains too: its noise figure at ss_hot falls by 0.012 dB, nf_gate_db goes to 5.465 dB (below dd57947's 5.470 dB), and S11 at ss_hot goes to -7.903 dB. The imbalances on both views move by under 0.01 dB and 0.01 deg. Over the three attempts, nf_max_db at ss_hot on rc went from 6.034 to 5.932 dB, and F - 1 at 5 GHz from 3.013 to 2.919.
