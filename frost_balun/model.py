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
