# Noise figure on the rc extraction, attempt 4: C_C4's bottom plate without the bare strip left of its capm

**Change.** In `layout/lna_core.py`, `draw_rf`, the met3 box that kept C_C4's bottom plate (d1) at C_C3's 22.6 um square was cut down to the band along the plate's bottom edge (from `ycc - 0.2` to `ycc + 22.2 - cc4`, the capm's lower edge), so that the bare met3 strip left of the 18.8 um capm, 3.4 um by 19.2 um (65 um2), was no longer drawn. The band that carries d1 from M3's bar at the plate's lower left corner across to C_B's feed at its lower right was kept, and `mim()` still draws the plate's 0.2 um enclosure round the capm. C_C4 has no mirror image (C_C3 is larger), and nothing else moved.

**Why.** The whole of d1 to vss on the c extraction is one card, the substrate capacitance of d1's node (56.39 fF; `flat.ext` of the extraction). d1's node carries 1468 um2 of met3 against d2's 637 um2 (41.61 fF), the difference being C_B's bottom plate; the rest of both is the C_C bottom plates, the collectors and bars, and M1's and M2's drain straps, strips and li. Of these, the strip of C_C4's plate outside its capm is the only met3 that carries neither the capacitor nor d1's current.

**Commands** (from /work/wt-cap):
- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`
- rc: `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner tt --samples 0`, and the same with `--corner ss_hot`
- c: `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 0`
- capacitance by net pair: `signoff extract signoff/frost-balun.toml lna_core`, the C cards of build/extracted/lna_core.spice summed by net pair (scratch script, not kept)

"Before" is the drawing at fe1354b, measured with the same commands.

**Figures**

| figure | view | before | after |
|---|---|---|---|
| nf_max_db, ss_hot | rc | 5.568 dB | 5.574 dB |
| supply current, tt (row 7.46 to 7.76 mA) | rc | 7.746 mA | 7.746 mA |
| gain, least, tt | rc | 20.066 dB | 20.065 dB |
| S11, largest, tt | rc | -10.304 dB | -10.288 dB |
| amplitude imbalance, tt | rc | 0.161 dB | 0.177 dB |
| phase imbalance, tt | rc | 1.870 deg | 2.140 deg |
| supply current, ss_hot | rc | 7.424 mA | 7.424 mA |
| gain, least, ss_hot | rc | 20.438 dB | 20.437 dB |
| S11, largest, ss_hot | rc | -8.420 dB | -8.407 dB |
| amplitude imbalance, ss_hot | rc | 0.402 dB | 0.422 dB |
| phase imbalance, ss_hot | rc | 1.455 deg | 1.728 deg |
| nf_max_db, ss_hot | c | 4.992 dB | 4.991 dB |
| nf_gate_db, ss_hot (row 5.5 dB) | c | 5.222 dB | 5.222 dB (5.2215) |
| S11, largest, ss_hot | c | -8.127 dB | -8.134 dB |
| d1 to vss | c | 56.39 fF | 55.62 fF |
| d1 to g4; d1 to g3 | c | 32.00; 5.43 fF | 31.31; 5.35 fF |
| g4 to vss; g3 to vss | c | 8.27; 6.95 fF | 8.49; 7.06 fF |
| g2 to vss | c | 52.13 fF | 52.13 fF |

DRC and LVS: both pass (`signoff run -j1 signoff/core.toml --only drc,lvs`).

**Verdict.** Not kept; the drawing is back as it was. The cut took 0.77 fF from d1 to vss on c, which moved the c view by 0.001 dB of noise figure, but on rc the noise figure at ss_hot rose by 0.006 dB and the phase imbalance by 0.27 deg at tt and ss_hot, with the amplitude imbalance up 0.02 dB. The plate's shape changes how the rc extraction joins C_C4's bottom terminal to d1's path, which costs more than the 0.77 fF saves.
