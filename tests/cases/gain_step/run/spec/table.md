| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| nf | at most 5.5 | 5.26 | dB | ss_hot | 4.21 | 5.26 | met on the schematic |
| s11 | at most -7 | -8.86 | dB | ss_hot | -10.6 | -8.86 | met on the schematic |
| nf_mismatch | at most 5.5 | 5.31 | dB | ss_hot sample 2 | 5.24 | 5.31 | met on the schematic |
| step_6db | at least -7, at most -5 | -6.25 | dB | ss_hot gain_step=1 | -6.25 | -6.23 | met on the schematic |
| step_12db | at least -13, at most -11 | -11.75 | dB | tt gain_step=2 | -11.94 | -11.75 | met on the schematic |
| amplitude_imbalance_step | at most 0.5 | 1.71 | dB | ss_hot gain_step=2 | 0.3 | 1.71 | missed on the schematic |
| nf_step_12db | at most 11.5 | 10.7 | dB | ss_hot gain_step=2 | 9.8 | 10.7 | met on the schematic |
