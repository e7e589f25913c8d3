# Noise cost of the gain step in high gain, attempt 2: smaller C_C on the twins

An off twin's C_C and its gate capacitance couple d1 to d2 (design notes, "What high gain pays for the step"), so a smaller twin C_C should cost less noise. A scratch script scaled the twins' C_C (both sides, C_C3t and C_C4t alike) in copies of the rc netlist and reran each copy's deck.

Commands: the decks of `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0` and of `signoff sim signoff/lna_rc.toml sparam --samples 0` (run folder ff_cold_gain_step_2), each with its netlist edited. The quarter and 2% rows of the noise figure are copies of the drawing before C_D (5.484 dB as drawn); the half row and the steps are copies of the drawing with C_D and the twins' L at 0.155 (5.482 dB and -11.39 dB as drawn).

Figures, rc:

| twins' C_C | noise figure at ss_hot, largest in band | -12 dB step at 4 GHz, ff_cold |
|---|---|---|
| as drawn (half the output device's C_C3) | 5.484 dB / 5.482 dB | -11.39 dB |
| half of that | 5.472 dB | -10.90 dB |
| a quarter of that | 5.456 dB | -10.23 dB |
| 2% of that | 5.412 dB | |

A twin with less C_C has less of the common-gate pair's cross-coupled gain while it is on, so it takes less of the current in the steps and the -12 dB step grows shallower: half the C_C takes it out of its window (-13 to -11 dB) at ff_cold for 0.012 dB of noise. Not kept.
