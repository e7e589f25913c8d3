# Noise figure on the rc extraction, attempt 6: M1's and M2's source strips wide enough for two licon columns

**Change.** In `layout/lna_core.py`, `_rf_rows` took the width of its source strips as a parameter (`src`), and `_rf_cs` drew M1 and M2 with source strips of 0.63 um, not 0.29 um, so that each holds two licon columns (0.17 um cuts 0.17 um apart, 0.06 um from the gates) and two mcon columns, with li and met1 across the strip. Drains stayed at 0.29 um. Each row grew by 16 x 0.34 = 5.44 um, to 18.93 um, so three other shapes had to move with it: the source collectors stayed centred on the rows, C_B moved 5.5 um left (x = 55.0) to keep clear of M2's feeder, and R_B2 moved under M2's feeder (x = 89.52), joined to the feeder's foot by a met1 box and to vb2's stub by a met1 box. The replica in the mirrors was not redrawn; this was a test of the noise figure first.

**Why.** Magic's sky130A values give a licon on n-diffusion 185 ohm. M1's source strips hold five licons each, 37 ohm a strip, and 112 strips give about 0.33 ohm of M1's 0.93 ohm from its sources to the vss pin (design notes, "Wiring attempts on the rc extraction"). Two columns halve that part.

**Design failure on the way.** The first LVS run found g2 shorted to vss: R_B2's met1 jog, drawn at fixed x = 95.0 to 95.85, now crossed the met1 of the p-tap strip below M2's rows, which had grown 5.44 um towards it. Moving R_B2 under M2's feeder (its position now taken from the feeder's) mended it, and DRC and LVS then passed (`signoff run -j2 signoff/core.toml --only drc,lvs`).

**Commands** (from /work/main, on a scratch branch):
- `make gds`, then `signoff run -j2 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`
- c: `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`, and `sparam` at ss_hot
- capacitance by net pair: the C cards of the c netlist (`build/signoff/frost-balun.sim.noise/netlists/lna_core.spice`) summed by net pair; noise shares at 5 GHz grouped by net from `noise_5g.txt` (scratch scripts, not kept)

"Before" is the drawing at fa08928, measured with the same commands (the c figures in a worktree of fa08928).

**Figures**

| figure | view | before | after |
|---|---|---|---|
| nf_max_db, ss_hot | rc | 5.5645 dB | 5.617 dB |
| nf at 4 GHz, ss_hot | rc | 5.135 dB | 5.109 dB |
| supply current, ss_hot | rc | 7.424 mA | 7.498 mA |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.746 mA | 7.832 mA |
| vss wiring's own share of F - 1 at 5 GHz, ss_hot | rc | 0.094 | 0.071 |
| M1's and M2's shares of F - 1 at 5 GHz, ss_hot | rc | 0.957, 0.656 | 0.998, 0.689 |
| nf_max_db, ss_hot | c | 4.990 dB | 5.091 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.221 dB | 5.303 dB |
| S11, largest, ss_hot | c | -8.13 dB | -7.94 dB |
| g1 to vss | c | 58.90 fF | 79.74 fF |
| g2 to vss | c | 50.86 fF | 72.27 fF |
| d1 to vss; d2 to vss | c | 56.39; 41.61 fF | 62.35; 48.07 fF |
| M1's and M2's gate, hand count | | 0.936, 0.837 ohm | 0.868, 0.769 ohm |

With the wide strips' li and mcon kept 0.06 um from the gates, as on the narrow strips, g1 to vss read 78.90 fF and the c noise figure 5.084 dB, so the added capacitance is not the li's nearness to the gate: it comes with the longer gate buses and the wider source diffusion beside each gate.

**Verdict.** Not kept; the drawing is back as it was. The vss wiring's own noise fell as meant, but each gate gained about 21 fF to vss, which costs more at 5 GHz than the 0.16 ohm saves, on both views. The rc supply current rose 1.1% with the replica left narrow, so a kept version would also have needed the replica 5.44 um wider, into the x = 80 to 92 um the mirrors' risers use beside it.
