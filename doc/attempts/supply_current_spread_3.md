# Supply-current spread, attempt 3: 39 replica fingers

A copy of the extracted netlist and its schematic with the replica at 39 fingers of 2 um in place of 31, and the replica's PMOS source widened to match, so the replica keeps M1's current density.

Commands: `signoff sim signoff/frost-balun.toml operating --corner tt --samples 100` and `tran --corner tt` on that copy, capacitance extraction.

Figure: sigma over mean 2.13%, at 14.28 mW of power at tt, over the 14 mW power limit.

The power row leaves 0.30 mW (13.70 mW at tt), about 0.17 mA, so no replica large enough fits while the replica sets vb1 directly. A bias that senses the branch current would take the replica out of the spread, at the cost of a loop to keep stable.
