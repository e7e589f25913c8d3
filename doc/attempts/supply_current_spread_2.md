# Supply-current spread, attempt 2: twice the replica's area at the same current

A copy of the extracted netlist and its schematic with the replica's fingers 4 um wide in place of 2 um, at the same replica current.

Command: `signoff sim signoff/frost-balun.toml operating --corner tt --samples 100` on that copy, capacitance extraction.

Figure: sigma over mean 2.09%, still over the 2% limit.

At M1's current density, which the replica must keep to track M1 over the corners, twice the area draws 0.52 mA more, about 14.6 mW at tt against the 14 mW power limit. The attempt therefore fails the power row as well once the density is restored.
