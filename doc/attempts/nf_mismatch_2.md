# Noise figure at ss_hot, attempt 2: R_F in five legs (not kept)

This attempt starts from attempt 1 (M1 and M2 in 1.8 um fingers). R_F was four legs of 5.73 um by 0.51 um (25.4 ohm). It is now five such legs (20.3 ohm), in `circuit/load.sp` and in the drawing. The column of legs in `layout/lna_core.py` holds a fifth leg at its top, and the column starts 1 um lower so that the top leg's psdm keeps clear of the p-tap below M1.

After attempt 1 the noise figure at ss_hot on the capacitance extraction was flat across the band (5.010 dB at 3 GHz, 4.959 dB at 5 GHz). At 3 GHz M1's share is 1.17 of F - 1, and R_F's legs add 0.11. A smaller R_F cuts both, so it lowers both band edges. It also costs S11, which is the design notes' reason for four legs. A scratch sweep on copies of the extracted netlist gave these trades at ss_hot:

| R_F | NF, largest | S11, largest |
|---|---|---|
| 4 legs | 5.010 dB | -8.03 dB |
| 5 legs | 4.938 dB | -7.54 dB |
| 6 legs | 4.914 dB | -7.24 dB |

Trading R_D against R_F moved along nearly the same line: six R_F legs with R_D legs of 6.0 um in place of 6.5 um gave 4.942 dB and -7.70 dB, 0.16 dB more S11 at the same noise figure for a change to both resistors, so R_D was left as it is.

## Commands

- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`: DRC and LVS pass.
- `signoff sim signoff/frost-balun.toml noise --samples 0 -j 2` and `... sparam --samples 0 -j 2` (c, five corners), and `... --schematic --corner ss_hot` (schematic).
- `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 30 -j 2` (c, nf_mismatch) and `... sparam --corner ss_hot --samples 30 -j 2` (s11_mismatch).
- `signoff sim signoff/frost-balun.toml tran --corner tt --samples 0` (power).
- `signoff sim signoff/lna_rc.toml sparam --samples 0 -j 2` and `... noise --corner ss_hot --samples 0` (rc).

"Before" is attempt 1, from the same commands.

## Figures

Noise figure at ss_hot, largest in band:

| view | before | after | with the gate adder, before | after |
|---|---|---|---|---|
| schematic | 5.192 dB | 5.126 dB | 5.423 dB | 5.357 dB |
| c | 5.010 dB | 4.938 dB (4.932 dB at 5 GHz) | 5.240 dB | 5.168 dB |
| rc | 5.687 dB | 5.668 dB | | |
| c, worst of 30 samples | | | 5.371 dB | 5.319 dB (none over 5.5) |

S11 at ss_hot, largest in band: -8.01 to -7.54 dB (c), -8.19 to -7.76 dB (rc) and -7.60 to -7.19 dB (schematic). Over 30 samples on c, -7.70 to -7.26 dB at worst.

Other rows on c, before and after:

| corner | NF with gate adder | S11, largest | gain, least | amplitude | phase | mu |
|---|---|---|---|---|---|---|
| tt | 4.163 to 4.103 dB | -10.39 to -9.89 dB | 20.42 to 20.47 dB | 0.135 to 0.135 dB | 2.93 to 2.94 deg | 1.51 to 1.49 |
| ss_cold | 3.966 to 3.940 dB | -8.44 to -7.99 dB | 20.16 to 20.22 dB | 0.139 to 0.139 dB | 3.11 to 3.12 deg | 1.51 to 1.49 |
| ss_hot | 5.240 to 5.168 dB | -8.01 to -7.54 dB | 20.89 to 20.96 dB | 0.289 to 0.289 dB | 2.87 to 2.87 deg | 1.46 to 1.44 |
| ff_cold | 2.991 to 2.945 dB | -12.70 to -12.18 dB | 19.89 to 19.93 dB | 0.080 to 0.081 dB | 3.25 to 3.26 deg | 1.54 to 1.52 |
| ff_hot | 4.112 to 4.053 dB | -12.03 to -11.53 dB | 20.36 to 20.40 dB | 0.199 to 0.199 dB | 3.02 to 3.02 deg | 1.50 to 1.47 |

On rc, after: amplitude imbalance 0.339, 0.326, 0.484, 0.269 and 0.413 dB and phase imbalance 3.80, 4.45, 4.14, 3.87 and 3.56 deg (tt, ss_cold, ss_hot, ff_cold, ff_hot), each within 0.01 dB and 0.01 deg of attempt 1.

The supply current does not change (7.594 mA at tt on c), and the power at tt stays 13.672 mW (tran, c).

Every row held, but the change spends S11 margin: the worst of the 30 samples at ss_hot is 0.26 dB inside the -7 dB limit, against 0.70 dB after attempt 1. Verdict: not kept. With the outn offset capacitor of the crossings-phase attempt 1 and the wiring attempts merged, the five legs gave -7.66 dB nominal and -7.34 dB at worst of 30 samples at ss_hot on the capacitance extraction (`signoff sim signoff/frost-balun.toml sparam --corner ss_hot --samples 30 -j 3`), and on the schematic S11 stood at -7.19 dB; 0.07 dB of noise figure was not worth that, since attempt 1 alone meets nf_mismatch. R_F is four legs again.
