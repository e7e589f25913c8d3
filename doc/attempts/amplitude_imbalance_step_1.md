# Amplitude imbalance in the steps, attempt 1: the twins' C_C ratio

The twins carry most of the signal current in the steps (three quarters at -12 dB), so their C_C4 against their C_C3 sets the balance of the current that reaches the taps only while they are on. The drawing went from C_C4t 28% smaller than C_C3t (as C_C4 against C_C3 in the output row) to 12% larger, with the twins' channel length at 0.155 um in place of 0.15 um.

Commands: `make gds`, `signoff run -j1 signoff/core.toml --only drc,lvs` (both pass), then `signoff sim signoff/lna_rc.toml sparam --samples 0` (rc extraction, five corners, high gain and both steps) before and after, and the same deck at the crossing ff_cold_1v62_rhigh_clow through `bench/crossings_rc.toml`. A scratch script then scaled the twins' C_C4 alone in copies of the schematic netlist of `signoff sim signoff/lna_rc.toml sparam --schematic --corner ss_hot --samples 0` and reran its -12 dB deck.

Figures, -12 dB step:

| run | view | corner | amplitude imbalance, largest in band | phase imbalance, largest in band |
|---|---|---|---|---|
| C_C4t 28% smaller, L 0.15 | rc | ff_cold_1v62_rhigh_clow | | 5.85 deg |
| C_C4t 12% larger, L 0.155 | rc | ff_cold_1v62_rhigh_clow | | 4.68 deg |
| C_C4t 12% larger, L 0.155 | rc | ss_hot | 1.87 dB (1.06 dB at -6 dB) | 1.95 deg |
| C_C4t x0.64 (the output row's ratio) | schematic copy | ss_hot | +0.68 dB at 4.8 GHz | 2.45 deg at 4.8 GHz |
| C_C4t as drawn | schematic copy | ss_hot | +0.72 dB at 4.8 GHz (0.80 dB at 5 GHz) | 1.52 deg at 4.8 GHz |
| C_C4t x1.3 | schematic copy | ss_hot | +0.74 dB at 4.8 GHz (0.82 dB at 5 GHz) | 1.11 deg at 4.8 GHz |

The ratio moves the phase of the twins' current and holds the -12 dB step's phase at the cold fast crossing, but it barely moves the amplitude: over a factor of two in C_C4t the amplitude imbalance at 4.8 GHz changes by 0.06 dB. The ratio stays at 12% larger for the phase.
