# Noise cost of the gain step in high gain, attempt 1: C_C4 plates only as tall as their capms

The C_C columns of each output row stand on one met3 plate, which is d1 (C_C4's, under M4's row) or d2 (C_C3's). The plate under C_C4's columns was drawn as tall as C_C3's, though C_C4's capms are shorter, so part of it only added capacitance from d1 to the substrate. It was cut to the height of its tallest capm (`layout/lna_core.py`, `_balancer_half`).

Commands: `make gds`, `signoff run -j1 signoff/core.toml --only drc,lvs` (both pass), `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0` (rc extraction) before and after.

Figure: the noise figure at ss_hot, largest in band, went from 5.51 to 5.46 dB on rc, against 5.26 dB before the step and the 0.1 dB allowed for the step's cost in high gain. The change was kept.
