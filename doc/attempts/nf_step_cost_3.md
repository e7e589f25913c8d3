# Noise cost of the gain step in high gain, attempt 3: C_D across R_D

C_D, about 70 fF across each side's R_D, returns to the primary the output current that the output node's capacitance takes above the band (design notes, "What high gain pays for the step"). It went in for S11; its effect on the noise figure was read as well, and a larger C_D was tried in a copy.

Commands: `make gds`, `signoff run -j1 signoff/core.toml --only drc,lvs` (both pass), `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0` (rc extraction) before and after (the twins' L at 0.155); for the larger C_D, a scratch script added 40 fF across each R_D in a copy of the rc netlist of the run after and reran its deck; and the same script shorted every metal and contact resistor of d1 and d2 in another copy, as a bound on what their wiring costs.

Figures, noise figure at ss_hot on rc, largest in band (all at 5 GHz):

| drawing | noise figure |
|---|---|
| before the step | 5.26 dB (at 3 GHz) |
| the step, before C_D | 5.484 dB |
| C_D of about 70 fF, C_C4 39% smaller | 5.482 dB |
| copy: C_D 40 fF larger | 5.467 dB; in sparam copies 80 fF against 40 fF cost 0.7 dB of gain at 4 GHz |
| copy: d1's and d2's resistance shorted | 5.376 dB |

C_D bought S11 but little noise. Even with no resistance in d1 and d2 the noise figure stays 0.12 dB over what the step was allowed to cost. The cost stays pending: 0.22 dB at ss_hot on rc.
