"""Figures of merit from the sparam, noise, tran and iip3 bench outputs."""

import argparse
import os
import sys

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

Z0 = 50.0
BAND = (3.0e9, 5.0e9)
MU_RANGE = (0.1e9, 20.0e9)
EDGE_TOLERANCE = 1e6
SPARAM_NAMES = [f"S_{row}_{column}" for column in (1, 2, 3) for row in (1, 2, 3)]
SPARAM_HEADER = ["frequency"] + [name for name in SPARAM_NAMES for part in ("re", "im")]
TRAN_HEADER = ["time", "v(emf)", "v(outp)", "v(outn)"]
NF_HEADER = ["frequency", "nf_db"]
# NF at ss_hot per ohm of gate resistance, charged on M1's and M2's alike (design review, D3)
GATE_COST_DB_PER_OHM = 0.13
LAYOUT_FIGURES = os.path.join("build", "layout", "lna_core.figures")


def fail(message):
    raise SystemExit(f"measure: error: {message}")


def read_table(path, header):
    # read an ngspice wrdata file written with wr_singlescale and wr_vecnames
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()
    if not lines or lines[0].split() != header:
        found = " ".join(lines[0].split()) if lines else "nothing"
        fail(f"{path} has the header '{found}', expected '{' '.join(header)}'")
    if not text.endswith("\n"):
        fail(f"{path} ends in the middle of a row (line {len(lines)}), so the run was cut short")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path} line {number} holds a field that is not a number")
    if len(rows) < 2:
        fail(f"{path} has {len(rows)} rows of data")

    # reject NaN and infinity, and a scale that does not rise
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        fail(f"{path} line {row + 2} holds {data[row, column]} in column {header[column]}")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path} has a {header[0]} column that does not rise row by row")
    return data


def read_cblock(directory):
    # find the series blocking capacitance of ports 2 and 3 ('none' when the deck has none)
    path = os.path.join(directory, "ports.txt")
    if not os.path.isfile(path):
        fail(f"{path} is missing, so the blocking capacitors can't be removed")
    with open(path) as handle:
        entries = [line.split() for line in handle if line.split()[:1] == ["cblock"]]
    if len(entries) != 1 or len(entries[0]) != 2:
        fail(f"{path} must hold exactly one line 'cblock FARADS'")
    if entries[0][1].lower() == "none":
        return None
    try:
        value = float(entries[0][1])
    except ValueError:
        value = float("nan")
    if not (np.isfinite(value) and value > 0):
        fail(f"{path} gives cblock '{entries[0][1]}', expected a positive capacitance")
    return value


def span(frequency, low, high, purpose):
    # select low..high, which the sweep must reach within 1 MHz at both ends
    for edge in (low, high):
        if np.min(np.abs(frequency - edge)) > EDGE_TOLERANCE:
            fail(f"the sweep ({frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz) has no point "
                 f"within 1 MHz of {edge / 1e9:g} GHz, which {purpose} needs")
    return (frequency >= low - EDGE_TOLERANCE) & (frequency <= high + EDGE_TOLERANCE)


def worst(values, frequency, mask, pick):
    index = np.flatnonzero(mask)[pick(values[mask])]
    return values[index], frequency[index] / 1e9


def band_edges(frequency, gain_db, band):
    # walk out from the in-band peak to the -3 dB crossings
    peak = np.flatnonzero(band)[np.argmax(gain_db[band])]
    level = gain_db[peak] - 3.0
    edges = []
    for step, side in ((-1, "low"), (1, "high")):
        index = peak
        while 0 <= index + step < len(frequency) and gain_db[index + step] >= level:
            index += step
        outside = index + step
        if 0 <= outside < len(frequency):
            edges.append(np.interp(level, [gain_db[outside], gain_db[index]],
                                   [frequency[outside], frequency[index]]) / 1e9)
        else:
            edges.append(frequency[index] / 1e9)
            print(f"band_{side}_ghz: the gain stays within 3 dB of its peak out to "
                  f"{frequency[index] / 1e9:g} GHz, so the swept limit is printed")
    return edges


def differential_two_port(z):
    # input to differential output with no common-mode current (i2 = -i3), mixer load kept
    z2 = np.empty((len(z), 2, 2), complex)
    z2[:, 0, 0] = z[:, 0, 0]
    z2[:, 0, 1] = z[:, 0, 1] - z[:, 0, 2]
    z2[:, 1, 0] = z[:, 1, 0] - z[:, 2, 0]
    z2[:, 1, 1] = z[:, 1, 1] - z[:, 1, 2] - z[:, 2, 1] + z[:, 2, 2]
    return skrf.network.z2s(z2, z0=np.array([Z0, 2 * Z0]))


def mu_factor(s):
    # Edwards-Sinsky stability factor of a two-port
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def sparam_curves(directory, name="sparam.txt", touchstone="lna"):
    # gain, S11, imbalance and mu against frequency from the sparam bench output
    data = read_table(os.path.join(directory, name), SPARAM_HEADER)
    cblock = read_cblock(directory)
    frequency = data[:, 0]
    band = span(frequency, *BAND, "the band figures")
    wide = span(frequency, *MU_RANGE, "mu")
    print(f"{name}: {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")

    # assemble the 3-port and keep it as Touchstone
    s = np.empty((len(frequency), 3, 3), complex)
    for index, entry in enumerate(SPARAM_NAMES):
        row, column = int(entry[2]) - 1, int(entry[4]) - 1
        s[:, row, column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=touchstone)
    network.write_touchstone(filename=touchstone, dir=directory)
    print(f"sparam: wrote {os.path.join(directory, touchstone + '.s3p')}")

    # remove the series blocking capacitors of ports 2 and 3
    z = network.z.copy()
    if cblock is None:
        print("sparam: ports.txt gives no blocking capacitor")
    else:
        series = 1 / (2j * np.pi * frequency * cblock)
        z[:, 1, 1] -= series
        z[:, 2, 2] -= series
        print(f"sparam: removed {cblock * 1e12:g} pF in series with ports 2 and 3")

    # gain over half the EMF, input match and balance with the outputs open
    z11, z21, z31 = z[:, 0, 0], z[:, 1, 0], z[:, 2, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        transfer = 2 * (z21 - z31) / (Z0 + z11)
        gain_db = 20 * np.log10(np.abs(transfer))
        s11_db = 20 * np.log10(np.abs((z11 - Z0) / (z11 + Z0)))
        ratio = z21 / z31
        amplitude = np.abs(20 * np.log10(np.abs(ratio)))
        phase = np.abs(np.degrees(np.angle(-ratio)))
    mu = mu_factor(differential_two_port(z))

    curves = {"gain_db": gain_db, "s11_db": s11_db, "amp_imb_db": amplitude, "phase_imb_deg": phase, "mu": mu,
              "delay_ps": group_delay(frequency, transfer)}
    return frequency, band, wide, curves


def group_delay(frequency, transfer):
    # -d(phase)/d(omega) of the differential transfer, in ps, by central differences
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * np.pi * frequency) * 1e12


def read_step(directory):
    # the gain step that the run held, which the sparam deck writes to step.txt
    path = os.path.join(directory, "step.txt")
    if not os.path.isfile(path):
        fail(f"{path} is missing, so the run's gain step is unknown")
    entries = [line.split() for line in open(path) if line.split()[:1] == ["gain_step"]]
    try:
        value = float(entries[0][1]) if len(entries) == 1 and len(entries[0]) == 2 else float("nan")
    except ValueError:
        value = float("nan")
    if value not in (0, 1, 2):
        fail(f"{path} must hold exactly one line 'gain_step N' with N 0, 1 or 2")
    return int(value)


def sparam(directory):
    frequency, band, wide, curves = sparam_curves(directory)
    gain_db = curves["gain_db"]
    figures = {}
    figures["gain_min_db"], figures["gain_min_at_ghz"] = worst(gain_db, frequency, band, np.argmin)
    figures["gain_4g_db"] = np.interp(4e9, frequency, gain_db)
    figures["s11_max_db"], figures["s11_max_at_ghz"] = worst(curves["s11_db"], frequency, band, np.argmax)
    figures["amp_imb_max_db"], figures["amp_imb_max_at_ghz"] = worst(curves["amp_imb_db"], frequency, band, np.argmax)
    figures["phase_imb_max_deg"], figures["phase_imb_max_at_ghz"] = worst(curves["phase_imb_deg"], frequency, band, np.argmax)
    figures["band_low_ghz"], figures["band_high_ghz"] = band_edges(frequency, gain_db, band)
    figures["mu_min"], figures["mu_min_at_ghz"] = worst(curves["mu"], frequency, wide, np.argmin)
    delay = curves["delay_ps"][band]
    figures["group_delay_ps"] = np.mean(delay)
    figures["group_delay_ripple_ps"] = np.max(delay) - np.min(delay)

    # a step against high gain from the same run: its size at 4 GHz, how far it strays from
    # that across the band, and how far its group delay strays from high gain's
    if read_step(directory):
        high_frequency, _, _, high = sparam_curves(directory, "sparam_high.txt", "lna_high")
        if len(high_frequency) != len(frequency) or np.any(np.abs(high_frequency - frequency) > 1.0):
            fail("sparam_high.txt is not on the same frequencies as sparam.txt")
        step_db = gain_db - high["gain_db"]
        figures["step_4g_db"] = np.interp(4e9, frequency, step_db)
        figures["step_flat_db"] = np.max(np.abs(step_db[band] - figures["step_4g_db"]))
        figures["delay_change_ps"] = np.max(np.abs(delay - high["delay_ps"][band]))
    return figures


def resample(path, least_record, length, fastest, points):
    # resample the last 'length' seconds of a record uniformly with a cubic spline
    data = read_table(path, TRAN_HEADER)
    time = data[:, 0]
    record = time[-1] - time[0]
    if record < least_record * (1 - 1e-9):
        fail(f"{path} covers {record * 1e9:.4g} ns, at least {least_record * 1e9:g} ns is needed")
    start = time[-1] - length
    first = max(np.searchsorted(time, start, side="right") - 4, 0)
    step = np.max(np.diff(time[first:]))
    if step > (1 + 1e-9) / (20 * fastest):
        fail(f"{path} has a time step of {step * 1e12:.4g} ps in its window, coarser than "
             f"1/20 of the period at {fastest / 1e9:g} GHz ({1e12 / (20 * fastest):.4g} ps)")
    offsets = np.arange(points) * (length / points)
    values = CubicSpline(time[first:], data[first:, 1:], axis=0)(start + offsets)
    print(f"{os.path.basename(path)}: {len(time)} points over {record * 1e9:.4g} ns, "
          f"window {length * 1e9:.4g} ns in {points} samples")
    return offsets, values[:, 0], values[:, 1] - values[:, 2]


def phasor(offsets, samples, frequency):
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * offsets))


def tran(directory, tone):
    cycles = int(np.floor(2e-9 * tone + 1e-6))
    if cycles < 1:
        fail(f"a {tone / 1e9:g} GHz tone has no whole cycle in 2 ns")
    offsets, emf, output = resample(os.path.join(directory, "tran.txt"), 3e-9, cycles / tone, tone, 100 * cycles)
    source = abs(phasor(offsets, emf, tone))
    differential = abs(phasor(offsets, output, tone))
    print(f"tran: {cycles} cycles at {tone / 1e9:g} GHz, EMF amplitude {source * 1e3:.4g} mV")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 20 * np.log10(differential / (source / 2))
    return {"gain_db": gain, "out_amp_mv": differential * 1e3}


def iip3(directory, tones):
    low, high = sorted(tones)
    products = (2 * low - high, 2 * high - low)
    length = 10e-9
    for frequency in (low, high) + products:
        if frequency <= 0 or abs(frequency * length - round(frequency * length)) > 1e-6:
            fail(f"{frequency / 1e9:g} GHz does not fall on a bin of the 10 ns window")

    levels = {}
    for level in ("lo", "hi"):
        path = os.path.join(directory, f"iip3_{level}.txt")
        offsets, emf, output = resample(path, 15e-9, length, products[1], int(round(length / 1e-12)))
        with np.errstate(divide="ignore"):
            power = [10 * np.log10(abs(phasor(offsets, emf, f)) ** 2 / (8 * Z0) / 1e-3) for f in (low, high)]
            fundamental = [20 * np.log10(abs(phasor(offsets, output, f))) for f in (low, high)]
            product = [20 * np.log10(abs(phasor(offsets, output, f))) for f in products]

        # each side uses the tone next to its product
        intercept = np.mean([power[k] + (fundamental[k] - product[k]) / 2 for k in (0, 1)])
        levels[level] = (np.mean(power), np.mean(product), intercept)
        print(f"iip3_{level}.txt: tones at {power[0]:.2f} and {power[1]:.2f} dBm, IM3 at "
              f"{product[0] - fundamental[0]:.2f} and {product[1] - fundamental[1]:.2f} dBc")

    rise = levels["hi"][0] - levels["lo"][0]
    if not rise >= 1.0:
        fail(f"iip3_hi.txt must drive at least 1 dB above iip3_lo.txt, it drives {rise:.3g} dB above")
    return {"iip3_dbm": levels["lo"][2], "iip3_hi_dbm": levels["hi"][2],
            "im3_slope": (levels["hi"][1] - levels["lo"][1]) / rise}


RESISTOR_NOISE_PARTS = ("thermal", "1overf")


def is_noise_part(name, names):
    # name is a part of another listed element: that name, then "." and one more field, or "_"
    # and one of a resistor's parts
    head, dot, tail = name.rpartition(".")
    if dot and tail and head in names:
        return True
    head, underscore, tail = name.rpartition("_")
    return bool(underscore) and tail in RESISTOR_NOISE_PARTS and head in names


def noise_ranking(directory):
    # rank each element's share of F - 1 from an ngspice noise summary at one frequency
    path = os.path.join(directory, "noise_5g.txt")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    reference = None
    values = {}
    for line in open(path):
        fields = line.split()
        if fields[:2] == ["noise", "reference"] and len(fields) == 3:
            reference = float(fields[2])
        elif len(fields) == 3 and fields[1] == "=" and fields[0].startswith("onoise"):
            values[fields[0]] = float(fields[2])
    if reference is None or not np.isfinite(reference) or reference <= 0:
        fail(f"{path} has no usable 'noise reference' line")
    elements = {name: value for name, value in values.items()
                if "spectrum" not in name and "total" not in name}
    if not elements:
        fail(f"{path} lists no element")

    # keep each element's total, not its parts: ngspice names a device's noise sources name.id,
    # name.1overf, name.rg and so on, and a resistor's name_thermal and name_1overf. Match whole
    # names, so that rw1 keeps rw10 and rw1_thermal is still a part of rw1.
    totals = {name: value for name, value in elements.items() if not is_noise_part(name, elements)}
    shares = sorted(((value**2 / reference, name.removeprefix("onoise").lstrip("._"))
                     for name, value in totals.items()), reverse=True)
    return shares


def noise_shares(directory, listed=12):
    shares = noise_ranking(directory)
    print(f"noise at 5 GHz: F - 1 = {sum(share for share, _ in shares):.4f} from {len(shares)} elements")
    for share, name in shares[:listed]:
        print(f"  share {share:.4f}  {name}")
    return {}


def read_layout_figures(path):
    # 'name = number' lines that layout/lna_core.py writes beside the GDS
    if not os.path.isfile(path):
        fail(f"{path} is missing; 'make gds' draws the core and writes it")
    figures = {}
    for number, line in enumerate(open(path), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            value = float(fields[2]) if len(fields) == 3 and fields[1] == "=" else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            fail(f"{path} line {number} is not 'name = number'")
        figures[fields[0]] = value
    return figures


def gate_cost(directory, figures_path):
    # the noise row's figure with the cost of M1's and M2's drawn gate resistance added
    nf = read_table(os.path.join(directory, "nf.txt"), NF_HEADER)
    layout = read_layout_figures(figures_path)
    missing = [name for name in ("m1_gate_ohm", "m2_gate_ohm") if name not in layout]
    if missing:
        fail(f"{figures_path} gives no {', '.join(missing)}")
    resistance = layout["m1_gate_ohm"] + layout["m2_gate_ohm"]
    if resistance <= 0:
        fail(f"{figures_path} gives a gate resistance of {resistance:g} ohm, which can't be drawn")
    cost = GATE_COST_DB_PER_OHM * resistance
    print(f"gate resistance: {resistance:.3f} ohm drawn in M1 and M2, {cost:.3f} dB "
          f"at {GATE_COST_DB_PER_OHM} dB per ohm")
    return {"m1_gate_ohm": layout["m1_gate_ohm"], "m2_gate_ohm": layout["m2_gate_ohm"],
            "nf_gate_db": float(nf[:, 1].max()) + cost}


def report(figures):
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        fail(f"{', '.join(bad)} came out as {', '.join(str(figures[name]) for name in bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(arguments=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder with the bench output (default $SIGNOFF_DIR, else the current folder)")
    parser = argparse.ArgumentParser(prog="python3 -m frost_balun.measure",
                                     description="Print 'name = number' figures from a bench's output files.")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("sparam", parents=[common], help="gain, S11, imbalance, band edges and mu from sparam.txt and ports.txt")
    noise = modes.add_parser("noise", parents=[common], help="each element's share of F - 1 at 5 GHz from noise_5g.txt, "
                             "and the noise figure with the drawn gate resistance's cost from nf.txt")
    noise.add_argument("--figures", default=LAYOUT_FIGURES,
                       help=f"figures of the drawn core (default {LAYOUT_FIGURES})")
    noise.add_argument("--no-gate", action="store_true",
                       help="leave the gate's cost out, for a resistance extraction, whose netlist carries the "
                       "drawn gate")
    tone = modes.add_parser("tran", parents=[common], help="gain and output amplitude of one tone from tran.txt")
    tone.add_argument("--tone", type=float, default=4e9, help="tone frequency in Hz (default 4e9)")
    two_tone = modes.add_parser("iip3", parents=[common], help="IIP3 from iip3_lo.txt and iip3_hi.txt")
    two_tone.add_argument("--tones", type=float, nargs=2, default=[3.9e9, 4.1e9], help="tone frequencies in Hz (default 3.9e9 4.1e9)")
    options = parser.parse_args(arguments)

    if options.mode == "sparam":
        report(sparam(options.dir))
    elif options.mode == "noise":
        shares = noise_shares(options.dir)
        report(shares if options.no_gate else {**shares, **gate_cost(options.dir, options.figures)})
    elif options.mode == "tran":
        report(tran(options.dir, options.tone))
    else:
        report(iip3(options.dir, options.tones))


if __name__ == "__main__":
    sys.exit(main())
