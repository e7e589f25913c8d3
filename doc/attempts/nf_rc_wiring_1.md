# Noise figure on the rc extraction, attempt 1: M3's and M4's source strips contacted along their length

**Change.** In `layout/lna_core.py`, `_rf_rows` takes a new option `full`, and `_rf_cg` (M3 and M4) sets it. With it, each source strip (the sources of M3 and M4 are d1 and d2) has its mcon row and its met1 along the whole strip, except the 0.8 um under the drains' strap. Before, the strip had one mcon and its met1 only under its own strap, so the li (12.8 ohm/sq, 0.17 um wide) carried the current of the whole 3 um strip to that one mcon. The licons were already along the whole strip. The met1 stays off the part under the drains' met2 strap, which keeps the drain-source capacitance down: with the met1 under that strap too, d1 to outn rose by 1.34 fF; without it, by 0.36 fF. The two halves are still mirror images, since both come from the same `_rf_cg` call.

**Why.** With d1 and d2 shorted in a copy of the rc netlist (every d1__* and d2__* node renamed d1 or d2, and the resistors left with both ends on one node removed), nf_max_db at ss_hot fell from 6.034 to 5.937 dB. In Magic's network (`flat.res.ext`), d1 from M1's drains to M3's sources was 9.33 ohm (equal currents into the 20 M3 source terminals, M1's drain terminals tied together). Of that, 6.2 ohm was M3's source strips: 61.36 ohm for each inner strip and about 143 ohm for each end strip.

**Commands** (from /work/wt-wire):
- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`, and the same with `--corner ss_hot` and `--corner ss_cold`
- c: `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`, and the same with `--corner tt` and `--corner ss_cold`; `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`
- capacitance by net pair: `signoff extract signoff/frost-balun.toml lna_core`, summed from build/extracted/lna_core.spice before and after
- d1's resistance: nodal analysis of `build/signoff/lna_rc.sim.sparam/cells/lna_core/rc/flat.res.ext` (scratch script, not kept)

"Before" is the drawing at dd57947, measured with the same commands.

**Figures**

| figure | view | before | after |
|---|---|---|---|
| nf_max_db, ss_hot | rc | 6.034 dB | 6.008 dB |
| supply current, ss_hot (noise bench) | rc | 7.368 mA | 7.415 mA |
| gain, least, tt | rc | 20.189 dB | 20.243 dB |
| S11, largest, tt | rc | -10.951 dB | -11.107 dB |
| amplitude imbalance, tt | rc | 0.346 dB | 0.304 dB |
| phase imbalance, tt | rc | 3.941 deg | 4.120 deg |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.675 mA | 7.736 mA |
| gain, least, ss_hot | rc | 20.586 dB | 20.651 dB |
| S11, largest, ss_hot | rc | -8.409 dB | -8.555 dB |
| amplitude imbalance, ss_hot | rc | 0.494 dB | 0.458 dB |
| phase imbalance, ss_hot | rc | 4.267 deg | 4.459 deg |
| amplitude imbalance, ss_cold | rc | 0.335 dB | 0.291 dB |
| phase imbalance, ss_cold | rc | 4.614 deg | 4.809 deg |
| S11, largest, ss_hot | c | -7.922 dB | -7.904 dB |
| phase imbalance, ss_hot | c | 2.908 deg | 2.912 deg |
| amplitude imbalance, ss_hot | c | 0.298 dB | 0.302 dB |
| phase imbalance, tt / ss_cold | c | 2.989 / 3.181 deg | 2.992 / 3.188 deg |
| amplitude imbalance, tt / ss_cold | c | 0.142 / 0.145 dB | 0.145 / 0.149 dB |
| nf_max_db, ss_hot | c | 5.233 dB | 5.234 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.470 dB | 5.471 dB |
| d1, M1's drains to M3's sources (Magic) | rc | 9.33 ohm | 6.41 ohm |
| one inner M3 source strip (Magic) | rc | 61.36 ohm | 31.68 ohm |
| d1 to outn; d1 to g3 (each side the same) | c | 2.48; 4.94 fF | 2.84; 5.40 fF |

DRC and LVS: both pass (`signoff run -j1 signoff/core.toml --only drc,lvs`).

**Verdict.** Kept. The noise figure on rc at ss_hot falls by 0.027 dB, the gain and S11 on rc improve a little, and the amplitude imbalance on rc falls at every corner run. The phase imbalance on rc rises by about 0.19 deg, to 4.81 deg at ss_cold, still inside 5 deg. The c view moves by at most 0.02 dB of S11. The supply current on rc at tt rises to 7.736 mA, because M1's drain now sits higher; that is 0.024 mA inside the row's upper limit of 7.76 mA.
