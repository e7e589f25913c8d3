# Supply-current spread, attempt 1: the replica as drawn

The M1 replica in `circuit/mirrors.sp` is drawn as 31 fingers of 2 um at M1's current density (about 0.5 mA), with the replica's PMOS source sized for 3.50 mA a branch.

Command: `signoff sim signoff/frost-balun.toml operating --corner tt --samples 100`, capacitance extraction of the drawn core, reference from its schematic.

Figure: sigma over mean of the supply current 2.76% against the limit of 2% (1.86% on the schematic), at 13.70 mW (`tran --corner tt`).

The extraction writes each finger as its own device, and the kit gives each its own mismatch, so 31 separate fingers spread their gate voltage by about 22% more than one lumped device. The replica's gate voltage (vb1) is most of the spread: vb1 spreads by 2.2 mV on the extraction against 1.5 mV on the schematic, and the supply current follows vb1 with a correlation of 0.97.
