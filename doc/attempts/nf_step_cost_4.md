# Noise cost of the gain step in high gain, attempt 4: C_B twice as large, R_F in five legs

With the step's capacitance on d1 the noise figure peaks at 5 GHz, where M2's noise reaches the output through d1 against C_B and M2's gate. Copies of the rc netlist (a scratch script scaled C_B, added an R_F leg, or added capacitance across R_D, and reran the deck of `signoff sim signoff/lna_rc.toml noise --corner ss_hot`) gave, from 5.445 dB on the drawing after attempt 3 with the twins' L at 0.16:

| copy | noise figure at ss_hot, largest in band |
|---|---|
| C_B x1.6 | 5.381 dB |
| C_B x2, C_C4 x0.9, 30 fF more across each R_D | 5.348 dB |
| the same and R_F in five legs | 5.326 dB |
| every metal resistor under 5 ohm of d1 shorted | 5.400 dB (from 5.445) |

C_B was drawn 56.26 by 28.13 um (3.2 pF), over the free room on its left, C_C4 10% smaller, C_D about 100 fF a side; then C_B's bottom plate was tied to d1's bar in 2 um tabs along its top edge, and R_F drawn in five legs.

Commands: `make gds`, `signoff run -j1 signoff/core.toml --only drc,lvs` (both pass at each stage); `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 30` (rc extraction) and `signoff sim signoff/lna_rc.toml sparam --samples 0`.

Figures, rc at ss_hot:

| drawing | noise figure | worst of 30 samples | samples over 5.5 dB |
|---|---|---|---|
| after attempt 3 | 5.445 dB | 5.576 dB | several |
| C_B x2, C_C4 x0.9, C_D 100 fF | 5.400 dB | 5.527 dB | 2 |
| and the tabs | 5.384 dB | | |
| and d1's riser 4 um wide (not kept) | 5.392 dB | | |
| and R_F in five legs (kept) | 5.365 dB | 5.529 dB | 1 |

The worst sample draws 6.99 mA against 7.35 mA nominal, and the noise figure moves about 0.033 dB for each 1% of branch current, so the bias spread sets how far the samples reach. The nf_mismatch row stays pending at 5.529 dB. S11 at ss_hot went from -8.39 to -7.91 dB on c with these changes, and stays inside its limit in all 30 samples (-7.62 dB at worst).
