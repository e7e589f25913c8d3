# Noise figure at ss_hot, attempt 3: six R_F legs with shorter R_D legs (not kept)

This attempt starts from attempt 2 (M1 and M2 in 1.8 um fingers, R_F in five legs). R_F went from five legs (20.3 ohm) to six (16.9 ohm), and the R_D legs from 6.5 um to 6.0 um of body (110 to 103 ohm a side, values from a lone-resistor operating point at tt), in `circuit/load.sp` and in the drawing. The R_F column grew by one leg downward, and the R_D legs start 0.5 um higher so that their tops stay where they were.

Attempt 2 left the worst of the 30 samples 0.26 dB inside the S11 limit at ss_hot. A smaller R_F lowers the noise figure and costs S11, while a smaller R_D buys S11 and amplitude imbalance for noise figure. On copies of the extracted netlist the two together gave 4.942 dB and -7.70 dB at ss_hot, against 4.938 dB and -7.54 dB for attempt 2. The aim was to keep the noise figure and win back S11 and amplitude margin.

## Commands

- `make gds`, then `signoff run -j1 signoff/core.toml --only drc,lvs`: DRC and LVS pass.
- `signoff sim signoff/frost-balun.toml noise --samples 0 -j 2` and `... sparam --samples 0 -j 2` (c, five corners), and `... --schematic --corner ss_hot` (schematic).
- `signoff sim signoff/frost-balun.toml noise --corner ss_hot --samples 30 -j 2` (c, nf_mismatch) and `... sparam --corner ss_hot --samples 30 -j 2` (s11_mismatch).
- `signoff sim signoff/frost-balun.toml tran --corner tt --samples 0` (power).
- `signoff sim signoff/lna_rc.toml sparam --samples 0 -j 2` and `... noise --corner ss_hot --samples 0` (rc).

"Before" is attempt 2, from the same commands.

## Figures

| figure | view | before | after |
|---|---|---|---|
| NF at ss_hot, largest | c | 4.938 dB | 4.948 dB |
| NF at ss_hot with the gate adder | c | 5.168 dB | 5.179 dB |
| NF with the gate adder, worst of 30 samples at ss_hot | c | 5.319 dB | 5.360 dB |
| NF at ss_hot, largest | rc | 5.668 dB | 5.692 dB |
| NF at ss_hot, largest | schematic | 5.126 dB | 5.109 dB |
| S11 at ss_hot, largest | c | -7.54 dB | -7.66 dB |
| S11, worst of 30 samples at ss_hot | c | -7.26 dB | -7.28 dB |
| S11 at ss_hot, largest | rc | -7.76 dB | -7.74 dB |
| S11 at ss_hot, largest | schematic | -7.19 dB | -7.15 dB |
| S11 at ss_cold, largest | c | -7.99 dB | -8.11 dB |
| amplitude imbalance, tt, ss_cold, ss_hot | c | 0.135, 0.139, 0.289 dB | 0.120, 0.125, 0.272 dB |
| amplitude imbalance, tt, ss_cold, ss_hot | rc | 0.339, 0.326, 0.484 dB | 0.323, 0.310, 0.463 dB |
| phase imbalance, tt, ss_cold, ss_hot | c | 2.94, 3.12, 2.87 deg | 2.92, 3.11, 2.84 deg |
| phase imbalance, tt, ss_cold, ss_hot | rc | 3.80, 4.45, 4.14 deg | 3.77, 4.42, 4.07 deg |
| gain, least, at ss_hot | c | 20.96 dB | 20.47 dB |
| supply current at tt | c | 7.594 mA | 7.604 mA |
| power at tt | c (tran) | 13.672 mW | 13.689 mW |

At ff_cold and ff_hot on c the noise figure with the gate adder was 2.937 and 4.040 dB, S11 -12.14 and -11.51 dB, and the amplitude and phase imbalance 0.097 dB and 3.23 deg, 0.182 dB and 2.99 deg.

Every row held, but the change gave back noise figure (0.01 dB nominal, 0.04 dB in the worst sample, 0.02 dB on rc) and won only 0.02 dB in the worst S11 sample. The drawn core did less than the scratch copies, which kept the drawn wiring of four R_F legs. The change was reverted to attempt 2.
