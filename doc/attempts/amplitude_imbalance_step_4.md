# Amplitude imbalance in the steps, attempt 4: where the taps' common mode comes from, and the fixed part's C_C4

Copies of the rc extraction's -12 dB deck at ss_hot (the run folder `ss_hot_gain_step_2` of `signoff sim signoff/lna_rc.toml sparam --samples 0` on the drawing of commit 2deda3c), each changed by a scratch script and rerun with its own deck and post step, first located the common mode and then tried elements against it. A scratch AC deck in the same folder printed the common mode over the difference of node pairs, with the input driven and the outputs' ports quiet.

## Where the common mode is

At 5 GHz, per volt of drive at the pad (the primary halves' currents read from the coils' branches):

| state | taps' common-mode current over their difference | CM impedance at the taps | DM impedance at the taps | outputs' CM over their difference |
|---|---|---|---|---|
| high gain | 0.079 at 137 deg | 1.9 + j24.3 ohm | 0.6 + j2.0 ohm | 0.017 |
| -12 dB | 0.043 at 131 deg | 1.9 + j24.3 ohm | 3.9 + j11.5 ohm | 0.085 |

The common-mode current at the taps is about the same in both states (5.6 and 8.8 uA per mV of drive); the common-mode impedance is half the primary's reactance, since the halves are not coupled to each other; and in the -12 dB step the outputs' difference is a quarter of high gain's, so the same common mode is about five times as large beside it. d1 and d2 carry a large common mode themselves (0.34 to 0.51 of their difference from 3 to 5 GHz; d2 lags -d1 by 32 to 52 deg), which the cross-coupled pair keeps out of its difference current.

## Elements tried (-12 dB, ss_hot, rc copy; 1.74 dB and 0.74 deg as drawn)

| copy | amplitude imbalance | phase imbalance | step at 4 GHz |
|---|---|---|---|
| twins' C_C4 x0.3 | 1.95 dB | 3.31 deg | -11.77 dB |
| twins' C_C3 x0.3 | 1.82 dB | 5.60 deg | -11.77 dB |
| twins' C_C x3 | 1.59 dB | 0.90 deg | -12.52 dB |
| every C_C x2 / x3 | 1.81 / 1.84 dB | 0.52 / 0.74 deg | -12.25 / -12.28 dB |
| the twins' bodies held at AC ground (their source's DC level) | 2.04 dB | 0.96 deg | -12.42 dB |
| every CG device's body held at AC ground | 1.41 dB | 3.62 deg | -12.15 dB |
| 10 fF d1 to outn and d2 to outp | 1.98 dB | 0.86 deg | |
| 10 fF d1 to outp and d2 to outn | 1.88 dB | 0.77 deg | |
| 10 fF d1 to outp alone | 1.49 dB | 2.95 deg | |
| 20 fF outn to tapp and outp to tapn | 1.66 dB | 0.75 deg | |
| twins at L 0.3 um, 2.8 um fingers | 2.16 dB | 2.85 deg | -11.48 dB |
| fixed part's C_C4 x0.5 | 1.08 dB | 1.19 deg | -12.42 dB |
| fixed part's C_C4 x0.3 | 0.93 dB | 1.72 deg | -12.67 dB |
| fixed part's C_C4 x0.15 | 2.00 dB | 2.82 deg | -13.05 dB |

No element changed the rise of the imbalance across the band (1.2 to 1.3 dB from 2.8 to 4.8 GHz at ss_hot in every copy), which follows half the primary's reactance. The fixed part is the only output device left at -12 dB, so its C_C4 shifts that step's outputs as a whole: a smaller C_C4 lowers the gate drive of M4's fixed part, and with it outp against outn (the figures here are outp over outn, in dB). It shifts high gain by about a quarter as much, which the units' output devices' C_C4 gives back.

## The five corners

With the rise fixed, the corners set the floor: at -12 dB the band's imbalance ran from +0.42 to +1.74 dB at ss_hot and from -0.05 to +0.61 dB at ff_cold as drawn, so no shift of the whole step brings both within 0.5 dB; the least worst is about half the 1.9 dB between ss_hot's top and ff_cold's bottom after the shift. Copies of all ten step runs (five corners, two steps) with the fixed part's C_C4 at 0.45 of its size and the units' output C_C4 at 1.45 gave 0.97 dB at worst at -12 dB and 0.56 dB at -6 dB, with high gain within 0.02 dB of the drawing on rc and on c.

Drawn: C_C4 3.85 by 7.9 um in the fixed part (75% smaller than C_C3), 1.54 by 25.45 um in units 0 to 6 and 12.725 um in unit 7 (20% smaller), in `circuit/balancer.sp` and `layout/lna_core.py`; `make gds` and `signoff run -j 4 signoff/core.toml --only drc,lvs` pass. `signoff sim signoff/lna_rc.toml sparam --samples 0 -j 4` (rc) and `signoff sim signoff/frost-balun.toml sparam --samples 0 -j 4` (c):

| state | as before | drawn now |
|---|---|---|
| -12 dB, worst on rc | 1.74 dB (ss_hot) | 1.07 dB (ff_cold); ss_hot 0.91, ff_hot 0.97, tt 0.79, ss_cold 0.63 |
| -6 dB, worst on rc | 0.84 dB (ss_hot) | 0.60 dB (ff_cold); ss_hot 0.53, ff_hot 0.53, tt 0.43, ss_cold 0.37 |
| high gain, worst on rc | 0.42 dB (ss_hot) | 0.39 dB (ss_hot) |
| high gain, worst on c | 0.43 dB (ff_cold) | 0.45 dB (ff_cold) |
| -12 dB phase, worst on rc | 1.25 deg | 2.66 deg (ff_hot) |

The row stays pending with its best figure, 1.07 dB at ff_cold in the -12 dB step on rc: the drawn taller C_C4 columns moved the fast corners about 0.1 dB further than the copies, and the rise across the band, which the fixture's uncoupled primary halves set, leaves about 1 dB between the slow hot and the fast cold corners that no element of the core tried here removes.
