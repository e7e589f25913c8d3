# Amplitude imbalance in the steps, attempt 2: C_O and the taps' capacitance

C_O, across the outn side's R_D, centres high gain through R_D's voltage, which falls with the step; capacitance at the taps acts on the current that the twins add there. A scratch script changed these in copies of extracted netlists and reran each copy's deck.

Commands: the decks of `signoff sim signoff/lna_rc.toml sparam --schematic --corner ss_hot --samples 0` (schematic) and of `signoff sim signoff/lna_rc.toml sparam --samples 0` (rc extraction, the run folders ss_hot_gain_step_2 and ff_cold_gain_step_2), each with its netlist edited. The rc copies already held the change of attempt 3 in its first form (70 fF across each R_D, C_C4 x0.85, C_O x0.5), whose -12 dB step at ss_hot read 1.73 dB and 3.26 deg.

Figures, -12 dB step at ss_hot, largest in band:

| copy | view | amplitude imbalance | phase imbalance |
|---|---|---|---|
| C_O removed | schematic | 0.63 dB | 3.03 deg |
| C_O as drawn | schematic | 0.80 dB | 1.64 deg |
| C_O doubled | schematic | 0.98 dB | 0.30 deg |
| C_O x0.4 | rc | 1.64 dB | 3.58 deg |
| 50 fF from tapn to vss | rc | 1.67 dB | 4.06 deg |
| 50 fF from tapp to vss | rc | 1.81 dB | 2.44 deg |
| 50 fF from tapn to tapp | rc | 1.70 dB | 3.33 deg |

Removing C_O gains 0.17 dB of amplitude in the step at the cost of 1.4 deg of phase there and of the centring of high gain, and no tap capacitance moves the amplitude by more than 0.08 dB. None was kept.
