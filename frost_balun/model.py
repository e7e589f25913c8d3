"""Input impedance and gain of the transformer-feedback LNA, after Section II of the reference."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHM = 50.0


def read_fixture(path=ROOT / "bench" / "fixture.sp"):
    """Return the .param values of the bench fixture (coils and their Q)."""
    text = Path(path).read_text()
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)", line):
            values[name] = spice_number(value)
    for name in ("lg", "l1", "l2", "kcoil", "qcoil", "fqcoil"):
        if name not in values:
            raise ValueError(f"{path}: no .param {name}")
    return values


def spice_number(text):
    """Read a SPICE number with its scale suffix (1.6n, 10k, 2meg)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parallel(a, b):
    return a * b / (a + b)


def open_loop_input(s, p):
    """Equation (7): cgs1 beside R_F in series with the loaded secondary."""
    k, n = p["k"], np.sqrt(p["l1"] / p["l2"])
    secondary = parallel(2 * k**2 * p["rd"] / n**2, s * k**2 * p["l2"]) + s * (1 - k**2) * p["l2"]
    return parallel(1 / (s * p["cgs1"]), secondary + p["rf"])


def load(s, p):
    """Primary branch: 2 R_D, leakage and magnetizing inductance with the reflected R_F."""
    k, n = p["k"], np.sqrt(p["l1"] / p["l2"])
    magnetizing = parallel(s * k**2 * p["l1"], k**2 * n**2 * p["rf"])
    return 2 * p["rd"] + s * (1 - k**2) * p["l1"] + magnetizing, magnetizing


def open_loop_gain(s, p):
    """Equation (8): transresistance from the input current to the differential output."""
    total, _ = load(s, p)
    split = s * p["cgs12"] * p["rf"] / (1 + s * p["cgs12"] * p["rf"])
    return split * p["gm1"] ** 2 / (s * p["cgs1"] * (p["gm1"] + s * p["cgs1"])) * total


def feedback_factor(s, p):
    """Equation (9): current returned to the gate per volt of differential output."""
    k, n = p["k"], np.sqrt(p["l1"] / p["l2"])
    total, magnetizing = load(s, p)
    return 1 / p["rf"] / (k * n) * magnetizing / total


def input_impedance(f, p):
    """Equations (10) and (11)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    closed = open_loop_input(s, p) / (1 + feedback_factor(s, p) * open_loop_gain(s, p))
    return 1 / (s * p["cin"]) + s * p["lg"] + closed


def gain(f, p):
    """Equations (12) and (13), as differential output over half the source EMF."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    forward = open_loop_gain(s, p)
    closed = forward / (1 + feedback_factor(s, p) * forward)
    return 2 * closed / (SOURCE_OHM + input_impedance(f, p))


def s11_db(f, p):
    z = input_impedance(f, p)
    return 20 * np.log10(np.abs((z - SOURCE_OHM) / (z + SOURCE_OHM)))


def closed_loop(f, p):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    forward = open_loop_gain(s, p)
    loop = 1 + feedback_factor(s, p) * forward
    return open_loop_input(s, p) / loop, forward / loop


def noise_figure_db(f, p, temperature=290.0, gamma=1.5):
    """Equations (14) and (15) with the coil loss R_Lg, R_F and the channel noise of M1 and M2.

    Equation (15) is read with |Z_in1,CL| dividing, as its units need: the gate-referred
    noise voltage drives the closed-loop input, whose current the transresistance carries out.
    """
    boltzmann = 1.380649e-23
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    per_emf = np.abs(gain(f, p)) / 2
    resistors = 4 * boltzmann * temperature * per_emf**2 * (p["rlg"] + p["rf"])
    z_closed, a_closed = closed_loop(f, p)
    channel = 4 * boltzmann * temperature * gamma * (1 / p["gm1"] + omega**2 * p["cgs1"] ** 2 / p["gm2"])
    channel = channel * np.abs(a_closed / z_closed) ** 2
    source = 4 * boltzmann * temperature * SOURCE_OHM * per_emf**2
    return 10 * np.log10(1 + (resistors + channel) / source)


def choose_input_network(gm1, cgs1, rd, seed=1, starts=40):
    """Search equations (7) to (11) for L_g, C_in, R_F, L1, L2 and k giving the flattest S11 in band."""
    import scipy.optimize

    frequency = np.linspace(3e9, 5e9, 11)
    names = ("lg", "cin", "rf", "l1", "l2", "k")
    units = np.array([1e-9, 1e-12, 1.0, 1e-9, 1e-9, 1.0])
    low = np.array([0.5, 0.5, 50, 1, 0.5, 0.4])
    high = np.array([4, 5, 3000, 12, 12, 0.9])

    def values(x):
        p = dict(gm1=gm1, cgs1=cgs1, cgs12=cgs1, rd=rd)
        p.update(zip(names, np.clip(x, low, high) * units))
        return p

    # worst S11 in band, with a soft floor on the gain
    def cost(x):
        p = values(x)
        gain_db = 20 * np.log10(np.abs(gain(frequency, p)))
        return np.max(s11_db(frequency, p)) + 0.2 * np.sum(np.maximum(12 - gain_db, 0))

    generator = np.random.default_rng(seed)
    best = None
    for _ in range(starts):
        start = generator.uniform(low, high)
        result = scipy.optimize.minimize(cost, start, method="Nelder-Mead", options=dict(maxfev=3000))
        if best is None or result.fun < best.fun:
            best = result
    return values(best.x)


def main(arguments):
    if arguments[:1] != ["derive"] or len(arguments) != 4:
        raise SystemExit("usage: python3 -m frost_balun.model derive GM1_S CGS1_F RD_OHM")
    gm1, cgs1, rd = (float(value) for value in arguments[1:])
    print(f"model: searching equations (7) to (11) with gm1 {gm1 * 1e3:.1f} mS, cgs1 {cgs1 * 1e15:.0f} fF, R_D {rd:g} ohm")
    p = choose_input_network(gm1, cgs1, rd)
    frequency = np.array([3e9, 4e9, 5e9])
    for name in ("lg", "cin", "rf", "l1", "l2", "k"):
        print(f"{name} = {p[name]:.4g}")
    for f, value in zip(frequency, s11_db(frequency, p)):
        print(f"s11 at {f / 1e9:g} GHz = {value:.2f} dB (equations)")


if __name__ == "__main__":
    main(sys.argv[1:])
