# Noise figure at ss_hot, attempt 1: M1 and M2 in 1.8 um fingers

M1 and M2 were 210 fingers of 2 um (420 um each). They are now 210 fingers of 1.8 um (378 um each), in `circuit/cs_stages.sp` and in the drawing (`CS_FINGER` in `layout/lna_core.py`, which shortens each of the seven rows). The M1 replica in `circuit/mirrors.sp` copies M1's fingers, so it went from 31 fingers of 2 um to 31 fingers of 1.8 um in the schematic and the drawing. The ratio of 210 to 31 fingers is unchanged, so the branch current is the same.

On the capacitance extraction the noise figure at ss_hot peaked at 5 GHz (5.23 dB, against 4.92 dB at 3 GHz). At 5 GHz, M2's and M3's shares (0.66 and 0.34 of F - 1) reach the output through the capacitance at d1 against gm2, and M1's share rises with the capacitance at g1. At the same current, a narrower M1 and M2 has less gate and drain capacitance. A scratch sweep on copies of the extracted netlist, with the finger count or width of M1, M2 and the replica changed together, put the balance of 3 and 5 GHz near 378 um. 189 fingers of 2 um gave the same noise figure as 210 of 1.8 um, but seven rows of 27 would raise M1's gate resistance, as `layout/lna_core.py` counts it, to 1.025 ohm, over the 1 ohm of the gate_resistance row. Narrower fingers lower it instead (0.963 to 0.936 ohm).

On the schematic the noise figure got worse. The schematic carries no wiring capacitance, so its peak is at 3 GHz, where a narrower M1 costs noise.

## Commands

- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`: DRC and LVS pass.
- `signoff sim signoff/frost-balun.toml noise --samples 0 -j 2` and `... sparam --samples 0 -j 2` (c, five corners), and `... --schematic --corner ss_hot` (schematic).
- `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 30 -j 2` (c, nf_mismatch); `... sparam --corner ss_hot --samples 30 -j 2` (s11_mismatch); `... operating --corner tt --samples 100 -j 2` (supply_current_spread).
- `signoff sim signoff/frost-balun.toml tran --corner tt --samples 0` (power).
- `signoff sim signoff/lna_rc.toml sparam --samples 0 -j 2` and `... noise --corner ss_hot --samples 0` (rc).

Each "before" figure came from the same commands on the unchanged drawing.

## Figures

Noise figure at ss_hot, largest in band:

| view | before | after | with the gate adder, before | after |
|---|---|---|---|---|
| schematic | 5.065 dB (at 3 GHz) | 5.192 dB (at 3 GHz) | 5.302 dB | 5.423 dB |
| c | 5.233 dB (at 5 GHz; 4.918 dB at 3 GHz) | 5.010 dB (at 3 GHz; 4.959 dB at 5 GHz) | 5.470 dB | 5.240 dB |
| rc | 6.035 dB | 5.687 dB | | |
| c, worst of 30 samples | | | 5.622 dB (14 of 30 over 5.5) | 5.371 dB (none over) |

M1's and M2's drawn gate resistance is now 0.936 and 0.837 ohm, against 0.963 and 0.860 ohm before.

Other rows on c, before and after:

| corner | NF with gate adder | S11, largest | gain, least | amplitude | phase | mu | supply current |
|---|---|---|---|---|---|---|---|
| tt | 4.259 to 4.163 dB | -11.38 to -10.39 dB | 20.62 to 20.42 dB | 0.142 to 0.135 dB | 2.99 to 2.93 deg | 1.56 to 1.51 | 7.607 to 7.594 mA |
| ss_cold | 4.222 to 3.966 dB | -8.13 to -8.44 dB | 20.33 to 20.16 dB | 0.145 to 0.139 dB | 3.18 to 3.11 deg | 1.55 to 1.51 | 5.245 to 5.238 mA |
| ss_hot | 5.470 to 5.240 dB | -7.92 to -8.01 dB | 21.11 to 20.89 dB | 0.298 to 0.289 dB | 2.91 to 2.87 deg | 1.50 to 1.46 | 7.286 to 7.278 mA |
| ff_cold | 2.982 to 2.991 dB | -14.04 to -12.70 dB | 20.08 to 19.89 dB | 0.079 to 0.080 dB | 3.32 to 3.25 deg | 1.61 to 1.54 | 8.105 to 8.082 mA |
| ff_hot | 4.128 to 4.112 dB | -13.28 to -12.03 dB | 20.53 to 20.36 dB | 0.198 to 0.199 dB | 3.11 to 3.02 deg | 1.57 to 1.50 | 10.83 to 10.80 mA |

On rc, before and after: amplitude imbalance 0.346 to 0.339 dB (tt), 0.335 to 0.326 dB (ss_cold), 0.494 to 0.483 dB (ss_hot), 0.271 to 0.269 dB (ff_cold) and 0.411 to 0.413 dB (ff_hot). Phase imbalance 3.94 to 3.80, 4.61 to 4.44, 4.27 to 4.14, 4.03 to 3.87 and 3.74 to 3.56 deg. S11 at ss_hot -8.41 to -8.19 dB.

Power at tt 13.695 to 13.672 mW (tran, c). S11 over 30 samples at ss_hot: -7.70 dB at worst (c). vb3 source headroom over 30 samples at ss_hot: 0.274 V at least. Supply-current spread at tt, 100 samples: 2.570% to 2.468% (c).

Every row held, on c and on rc, so the change is kept.
