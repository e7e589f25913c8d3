# Crossings phase imbalance, attempt 2: R_S of the reference in n-diffusion

On top of attempt 1. The reference's current is n kT/q ln K over R_S, so with R_S in high-resistance poly it falls with the resistor corner as well as with the temperature: 46.3 uA at ff_cold_1v62_rhigh_clow against 66.2 uA at tt, and a lower branch current there raises the phase imbalance (design review, E3). The kit's n-diffusion resistor (res_generic_nd) spreads 10% over the resistor corners against 14% for res_high_po, and rises faster with temperature (tc1 1.42e-3 against 0.51e-3 /K). With R_S in n-diffusion and sized for the same current at tt, iref rises at every resistors-high corner, including ss_hot, where the noise figure is judged, and falls at the resistors-low ones, where every figure has margin. A temperature-only flattening was not tried: it lowers the current at ss_hot, where the noise figure had 0.05 dB left.

Change (tried, not kept): `circuit/reference.sp`, xrs from res_high_po_1p41 l=26.16 to res_generic_nd w=1 l=53.4 (66.19 uA at tt against 66.17). The reference is simulated from its schematic and is not drawn, so the layout did not change.

Commands: `signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 0` and `signoff sim bench/crossings.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 0`; `signoff sim signoff/lna_rc.toml sparam --corner CORNER --samples 0` and `signoff sim signoff/frost-balun.toml sparam --corner CORNER --samples 0` at the five corners; `noise --corner ss_hot` on both and `noise` at the five corners on c; `signoff sim signoff/frost-balun.toml operating tran startup biasstart kick model --samples 0`; `signoff sim bench/crossings.toml operating sparam noise startup --samples 0`; `signoff sim bench/crossings_rc.toml sparam --samples 0`; `signoff sim signoff/frost-balun.toml sparam operating noise --corner ss_hot --samples 30 -j 2`; `signoff sim signoff/frost-balun.toml operating mismatch --corner tt --samples 100 -j 2`; and the 30 samples below.

| figure | view | before (attempt 1) | after |
|---|---|---|---|
| phase, ff_cold_1v62_rhigh_clow | rc | 4.45 deg | 4.12 deg |
| phase, ff_cold_1v62_rhigh_clow | c | 3.69 deg | 3.39 deg |
| phase tt, ss_cold, ss_hot, ff_cold, ff_hot | rc | 1.84, 1.87, 1.39, 2.66, 2.24 deg | 1.84, 1.31, 1.35, 2.74, 2.72 deg |
| phase tt, ss_cold, ss_hot, ff_cold, ff_hot | c | 0.97, 0.41, 0.27, 2.12, 1.77 deg | 0.97, 0.29, 0.29, 2.19, 2.24 deg |
| amplitude tt, ss_cold, ss_hot, ff_cold, ff_hot | rc | 0.222, 0.278, 0.459, 0.159, 0.234 dB | 0.222, 0.309, 0.467, 0.170, 0.163 dB |
| amplitude tt, ss_cold, ss_hot, ff_cold, ff_hot | c | 0.271, 0.276, 0.258, 0.350, 0.206 dB | 0.270, 0.234, 0.263, 0.361, 0.289 dB |
| amplitude, ff_cold_1v62_rhigh_clow | rc / c | 0.251 / 0.456 dB | 0.215 / 0.421 dB |
| NF at ss_hot | rc | 6.01 dB | 5.94 dB |
| NF at ss_hot | c | 5.21 dB (5.45 with the gate) | 5.14 dB (5.38 with the gate) |
| NF tt, ss_cold, ff_cold, ff_hot | c | 4.01, 3.96, 2.74, 3.89 dB | 4.01, 3.56, 2.78, 4.26 dB |
| supply current at tt | rc / c | 7.675 / 7.607 mA | 7.677 / 7.609 mA |
| iref tt, ss_cold, ss_hot, ff_cold, ff_hot | | 66.2, 46.8, 65.1, 66.7, 90.3 uA | 66.2, 54.3, 66.5, 65.2, 77.9 uA |
| iref, supply current at ff_cold_1v62_rhigh_clow | rc | 46.3 uA, 5.46 mA | 49.6 uA, 5.83 mA |
| S11 at ss_hot | rc / c | -8.52 / -8.02 dB | -8.60 / -8.17 dB |
| power at tt (tran) | c | 13.70 mW | 13.70 mW |
| vb3 headroom at ss_hot | c | | 0.282 V |

Every row holds at the five corners on c: power, function, kick (0.024 at worst, ss_hot), startup, startup_off, startup_alive (54.3 uA at ss_cold), bias_startup, bias_restart, vb3_headroom, model_agreement (0.44 dB at ss_hot); and the RF rows on rc and c. Over all crossings on c every row holds (`bench/crossings.toml operating sparam noise startup`): phase worst 3.39 deg and amplitude worst 0.421 dB, both at ff_cold_1v62_rhigh_clow; the noise figure with the gate's cost 5.44 dB at ss_hot_1v62_rhigh_clow, which read 5.51 dB after attempt 1; vb3 headroom least 0.263 V (fs_hot_1v62_high). On rc every crossing holds: phase worst 4.12 deg (ff_cold_1v62_rhigh_clow, next ff_cold_1v98_rhigh_clow 3.40), amplitude worst 0.467 dB (ss_hot), S11 worst -8.60 dB (ss_hot). The phase rises at the resistors-low crossings, where the current now falls (ff_hot_1v62_low 3.13 to 3.39 deg on rc), all well inside 5 deg.

30 samples at the worst phase crossing (`signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --samples 30 -j 2`; the sampled sparam row there is s11_mismatch, and every figure is printed over the samples): phase 3.93 to 4.41 deg on rc (sigma 0.12), every sample within 5 deg and within the 4.5 deg target; amplitude 0.15 to 0.27 dB. On c (`bench/crossings.toml`): phase 3.19 to 3.67 deg, amplitude 0.35 to 0.49 dB, no sample above 0.5 dB (5 of 30 after attempt 1).

Sampled rows at ss_hot on c (30 samples): s11_mismatch -7.93 dB at worst, vb3_headroom_mismatch 0.254 V at least, nf_mismatch 5.485 dB at worst against 5.5 (signoff/pending lists it at 5.60 dB for an earlier drawing; it was not run after attempt 1). At tt over 100 samples: phase_imbalance_3sigma -0.96 to -0.39 deg; supply_current_spread 2.03% against 2%, where the reference of attempt 1 gave 2.63% in the same run.

On rc at ss_hot over 30 samples (`signoff sim signoff/lna_rc.toml sparam --corner ss_hot --samples 30 -j 2`): amplitude 0.438 to 0.507 dB, 2 samples above 0.5 dB, against 0.446 to 0.531 dB and 15 samples above 0.5 dB for the drawing before attempt 1 (the same command on that drawing, rebuilt with `make gds` and rebuilt again afterwards); phase 1.21 to 1.54 deg against 4.05 to 4.55 deg; s11_mismatch -8.46 dB at worst against -8.23 dB. No row judges the sampled amplitude.

What this does not show. The kit's res_generic_nd model has no mismatch term, and leaving R_S's mismatch out also changes which random draw each remaining device gets, so the lower spread and the nf_mismatch figure are not a gain that this change can claim. The diffusion resistor's width also follows the transistor corner in the model (its dw is the active-area CD), which is why iref rises more at ss_cold (+16%) than at the ff crossing (+7%). At the resistors-low corners the current falls: ff_hot by 14% (10.83 to 9.35 mA, NF 3.89 to 4.26 dB on c).

Verdict: not kept. The kit's n-diffusion resistor is a bare model (`.model sky130_fd_pr__res_generic_nd r ...` in the kit's `sky130_fd_pr__model__r+c.model.spice`) with no mismatch term, where the res_high_po devices carry one. With R_S in n-diffusion every sampled row would lose the spread of the reference's own resistor, which sets iref and so every branch current, and the sampled figures above (the supply-current spread, nf_mismatch) could not be trusted. Attempt 1 alone meets the target at the worst phase crossing. R_S stays in res_high_po_1p41.
