# Noise figure on the rc extraction, attempt 7: met4 under rfin's met5 run down the block's edge

**Change.** In `layout/lna_core.py`, `draw_rf`, a met4-met5 stack (met4 with a via4 array) was drawn under rfin's 6.8 um met5 run down the block's right edge, from the crossing at y = 58.0 to 5 um below the pin, x = 111.1 to 117.9. Nothing else moved; met3 and met4 are free there.

**Why.** Of the nets shorted one at a time in copies of the rc netlist, rfin was worth 0.10 dB at ss_hot, and halving every resistor on it 0.043 dB (design notes, "Sensitivities of the rc noise figure"). met4 in parallel with the met5 run should take its 15 squares from 0.029 to about 0.018 ohm a square.

**Commands** (from /work/main, on a scratch branch): `make gds`, `signoff run -j2 signoff/core.toml --only drc,lvs` (both pass); `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0`; `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 0`; the rc netlist's R cards on rfin read by a scratch script (not kept). "Before" is the drawing at fa08928.

**Figures**

| figure | view | before | after |
|---|---|---|---|
| nf_max_db, ss_hot | rc | 5.5645 dB | 5.617 dB |
| nf_max_db, ss_hot | c | 4.990 dB | 4.981 dB |
| rfin to vss | c | 64.84 fF | 73.23 fF |
| rfin's resistance in the rc netlist | rc | one card, 0.781 ohm | one card, 0.781 ohm |

**Verdict.** Not kept; the drawing is back as it was. Magic's resistance extraction gives rfin one resistor from the pin to C_in's bottom plate, 0.781 ohm with or without the met4, and puts all of rfin's capacitance on the plate's side of it. The met4 left that resistor as it was and added 8.4 fF on the far side, so the rc noise figure rose by 0.05 dB while the c view gained 0.01 dB.
