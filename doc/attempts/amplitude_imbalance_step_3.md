# Amplitude imbalance in the steps, attempt 3: C_D across both R_D, and where the imbalance comes from

C_D, about 70 fF across each side's R_D (the outn side's with C_O in it), went in for S11 (design notes, "The gain step"); C_C4 went from 28% to 39% smaller than C_C3 to recentre high gain, and the twins' channel length to 0.16 um for the supply current of the steps. The steps' amplitude imbalance was read before and after.

Commands: `make gds`, `signoff run -j1 signoff/core.toml --only drc,lvs` (both pass), `signoff sim signoff/lna_rc.toml sparam -j 4 --samples 0` (rc extraction, five corners, high gain and both steps). For the cause, a copy of the -12 dB schematic deck at ss_hot of `signoff sim signoff/lna_rc.toml sparam --schematic --corner ss_hot --samples 0` with the two halves of the primary coupled to each other (k = 0.8, a line added to the fixture's coils in the copy only).

Figures, rc, largest in band:

| step | corner | before | after |
|---|---|---|---|
| high gain | ss_hot | 0.58 dB | 0.39 dB |
| -6 dB | ss_hot | 1.07 dB | 0.85 dB |
| -12 dB | ss_hot | 1.88 dB | 1.71 dB |
| -12 dB | ss_cold | | 1.44 dB |
| -12 dB | tt | | 1.07 dB |
| -12 dB | ff_cold | | 0.49 dB |

Six of the ten step points are still over 0.5 dB. In every step the imbalance grows with frequency (at ss_hot, -12 dB: +0.30 dB at 2.8 GHz to +1.57 dB at 4.8 GHz on rc), and in the schematic copy with coupled primary halves its rise from 2.8 to 4.8 GHz falls from 0.65 to 0.31 dB.

Analysis. The coils of "frost-balun architecture" ("What every bench shares") make the primary two uncoupled halves, so a common-mode current at the taps sees the reactance of half the primary, which grows with frequency, while the differential current sees the coupled network. What the balancer leaves unequal in M3's and M4's whole currents flows into the taps as common mode. In high gain that voltage is small beside R_D's, and C_O and C_C4 centre the outputs on R_D's voltage; in a step the twins put three quarters of the current (at -12 dB) into the taps past R_D, the outputs carry the taps' voltage with a quarter of R_D's, and the common mode at the taps adds to one output and takes from the other. The knobs that act only while the twins are on, their C_C ratio and the taps' capacitance, move the phase of that current, not its common-mode share (attempts 1 and 2). The row stays pending with its best figure, 1.71 dB at ss_hot at -12 dB on rc.
