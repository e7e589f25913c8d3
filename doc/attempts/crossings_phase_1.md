# Crossings phase imbalance, attempt 1: an offset capacitor on outn, and C_C4 smaller

At every corner and crossing outp lags outn (the signed phase of outp over minus outn is negative from 3 to 5 GHz, largest at 5 GHz), so one capacitor that delays outn moves every corner the same way. A scratch sweep on copies of the extracted netlists (ideal capacitors added, not kept) gave, at ff_cold_1v62_rhigh_clow on rc, about -0.16 deg a femtofarad from outn to vss, but 0.27 dB more S11 at ss_hot (c) for 12 fF, because the outputs feed the transformer's primary through R_D. Across R_D (outn to tapn) the same capacitor leaves the tap current and S11 alone (S11 at ss_hot, c, -8.00 against -7.93 dB for 12 fF) and delays outn a little less. Either way the capacitor raises the amplitude imbalance, most at 5 GHz; a smaller C_C4 lowers it by about the same amount at every frequency and leaves the phase alone, and a MIM's spread over the cap corners (about 1.4 times from low to high for a 2.6 um plate) makes the correction largest at the cap-high corners, where the amplitude was already closest to its limit (ss_hot on rc, 0.494 dB).

Change (kept):
- `circuit/load.sp`: C_O, a cap_mim_m3_1 of 2.6 by 2.6 um (15 fF at tt) from outn to tapn, across the outn side's R_D.
- `circuit/balancer.sp`: C_C4 from 22.2 to 18.8 um square (28% less capacitance; C_C3 stays 22.2 um).
- `layout/lna_core.py`: C_O drawn at the top edge between outn's pin stack and tapn's riser, above the gain step's way; C_C4's capm drawn in the corner where g4 leaves it, its met3 plate kept at C_C3's size.
- `frost_balun/modelbench.py` and `frost_balun/model.py`: the model bench took C_O for one of R_D's outn legs (both join outn and tapn) and stopped; it now tells them apart by kind, and the nodal model carries C_O.

Commands: `make gds`; `signoff run -j1 signoff/core.toml --only drc,lvs` (DRC and LVS pass); `signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 0` and `signoff sim bench/crossings.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner CORNER --samples 0` and `signoff sim signoff/frost-balun.toml sparam --corner CORNER --samples 0` at the five corners; `noise --corner ss_hot` on both, and `noise` at the five corners on c; `signoff sim bench/crossings_rc.toml sparam --samples 0` and `signoff sim bench/crossings.toml sparam noise --samples 0` for all crossings; `signoff sim signoff/frost-balun.toml model tran kick iip3 --samples 0`; the 30 samples below.

| figure | view | before | after |
|---|---|---|---|
| phase, ff_cold_1v62_rhigh_clow | rc | 6.17 deg | 4.45 deg |
| phase, ff_cold_1v62_rhigh_clow | c | 5.26 deg | 3.69 deg |
| phase tt, ss_cold, ss_hot, ff_cold, ff_hot | rc | 3.94, 4.61, 4.27, 4.03, 3.74 deg | 1.84, 1.87, 1.39, 2.66, 2.24 deg |
| phase tt, ss_cold, ss_hot, ff_cold, ff_hot | c | 2.99, 3.18, 2.91, 3.32, 3.11 deg | 0.97, 0.41, 0.27, 2.12, 1.77 deg |
| amplitude tt, ss_cold, ss_hot, ff_cold, ff_hot | rc | 0.346, 0.335, 0.494, 0.271, 0.411 dB | 0.222, 0.278, 0.459, 0.159, 0.234 dB |
| amplitude tt, ss_cold, ss_hot, ff_cold, ff_hot | c | 0.142, 0.145, 0.298, 0.079, 0.198 dB | 0.271, 0.276, 0.258, 0.350, 0.206 dB |
| amplitude, ff_cold_1v62_rhigh_clow | rc / c | 0.255 / 0.184 dB | 0.251 / 0.456 dB |
| S11 at ss_hot | rc / c | -8.41 / -7.92 dB | -8.52 / -8.02 dB |
| NF at ss_hot | rc / c | 6.03 / 5.23 dB | 6.01 / 5.21 dB (nf_gate_db 5.47 to 5.45) |
| NF at tt | c | 4.02 dB | 4.01 dB |
| supply current at tt | rc / c | 7.675 / 7.607 mA | 7.675 / 7.607 mA |
| least gain at tt | rc / c | 20.19 / 20.62 dB | 20.10 / 20.53 dB |
| power at tt (tran) | c | | 13.70 mW |
| kick decay_ratio, worst (ss_hot) | c | | 0.024 |
| model_agreement, worst (ss_hot) | c | | 0.445 dB |

Crossings on rc (all 28 corners of `bench/crossings_rc.toml`): the phase falls at every one, the worst is still ff_cold_1v62_rhigh_clow at 4.45 deg (next ff_cold_1v98_rhigh_clow 3.71, ff_cold_1v62_low 3.22); the amplitude falls at every one (worst 0.459 dB at ss_hot, against 0.494), and S11 improves at every one. On c every row holds at every crossing: phase worst 3.69 deg, amplitude worst 0.456 dB (ff_cold_1v62_rhigh_clow, at 3 GHz), S11 worst -8.02 dB (ss_hot). The noise figure on c at ss_hot_1v62_rhigh_clow is 5.27 dB, 5.51 dB with the gate's cost; that crossing was not run before the change.

30 samples at the worst phase crossing (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 30 -j 2`; the configuration's sampled sparam row is s11_mismatch, so the samples run and every figure is printed over them): phase 4.21 to 4.90 deg on rc (sigma 0.15), every sample within 5 deg; amplitude 0.20 to 0.33 dB. The same on c (`bench/crossings.toml`): phase 3.41 to 4.13 deg, but amplitude 0.39 to 0.55 dB, 5 of the 30 samples above 0.5 dB (at 3 GHz, where outp is the smaller). Before the change the c view read 0.18 dB there nominally.

The change holds every row at the five corners on both views. What it costs is the amplitude window: C_O adds amplitude imbalance that grows with frequency, C_C4 takes it back evenly, so the c view at 3 GHz and the rc view at 5 GHz now sit at the two ends of the band (0.456 and 0.459 dB), and the mismatch spread of about 0.04 dB sigma takes the c view over 0.5 dB at the fast, cold, resistors-high crossing.
