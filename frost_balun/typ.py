"""Table of the whole LNA at 1.8 V and 27 C from the sparam and noise bench runs of `make typ`."""
import os
import sys

import numpy as np

from frost_balun.measure import fail, read_table, sparam_curves

RUNS = os.path.join("build", "signoff", "frost-balun.sim.{bench}", "spec", "{bench}", "tt")
POINTS_GHZ = (3.0, 3.5, 4.0, 4.5, 5.0)


def main():
    sparam_dir = RUNS.format(bench="sparam")
    noise_dir = RUNS.format(bench="noise")
    frequency, _, _, curves = sparam_curves(sparam_dir)
    noise = read_table(os.path.join(noise_dir, "nf.txt"), ["frequency", "nf_db"])

    # one row per frequency, extracted core at tt
    print()
    print("frost-balun at tt (1.8 V, 27 C), extracted core with the reference from its schematic, from the sparam and noise benches")
    print(f"{'f (GHz)':>8} {'gain (dB)':>10} {'S11 (dB)':>9} {'NF (dB)':>8} {'amp imb (dB)':>13} {'phase imb (deg)':>16}")
    for point in POINTS_GHZ:
        index = int(np.argmin(np.abs(frequency - point * 1e9)))
        if abs(frequency[index] - point * 1e9) > 1e6:
            fail(f"the sparam sweep has no point at {point} GHz")
        nf = np.interp(point * 1e9, noise[:, 0], noise[:, 1])
        print(f"{point:8.1f} {curves['gain_db'][index]:10.2f} {curves['s11_db'][index]:9.2f} {nf:8.2f} "
              f"{curves['amp_imb_db'][index]:13.3f} {curves['phase_imb_deg'][index]:16.2f}")
    print(f"least mu from 0.1 to 20 GHz: {curves['mu'].min():.3f}")


if __name__ == "__main__":
    sys.exit(main())
