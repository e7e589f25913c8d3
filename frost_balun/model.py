"""Input impedance, gain and noise figure of the frost-balun LNA.

Two forms sit side by side:
- the nodal model: the whole small-signal network at one frequency, solved as Y v = i.
  The design runs with a small R_F, where equation (8) of the reference no longer holds,
  so this is the model that the model bench compares with the transistors;
- Section II's closed forms, equations (7) to (15) of the reference, which the nodal model
  approaches when R_F is large and the devices are as ideal as Section II takes them.

Gain is the specification's: differential output over half the source EMF,
A_V = 2 A_RO,CL / (R_S + Z_in), with A_RO,CL the closed-loop transresistance from the
input current to the differential output (design review, R6).
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
GROUND = "0"

# the balancer's steered units: unit k of each side is an output device (o) into the output
# and its twin (t) into the tap past R_D, both on that side's source, each with its own C_C
# from the opposite source and its own feed from a switch node that the switch holds at an
# AC ground. A steered unit's output device is off and its twin on, otherwise the reverse;
# an off device keeps its capacitances and the gm of its gate voltage.
UNITS = 8
# each unit device: name, drain, source, opposite source
UNIT_DEVICES = tuple((f"{side}{kind}{k}", drain, source, opposite)
                     for k in range(UNITS)
                     for side, output, tap, source, opposite in (("3", "outn", "tapn", "d1", "d2"),
                                                                 ("4", "outp", "tapp", "d2", "d1"))
                     for kind, drain in (("o", output), ("t", tap)))

# the transistors of the network: role, drain, gate, source, body (m3 and m4 are the balancer's
# fixed parts)
TRANSISTORS = (
    ("m1", "d1", "g1", GROUND, GROUND),
    ("m2", "d2", "g2", GROUND, GROUND),
    ("m3", "outn", "g3", "d1", "d1"),
    ("m4", "outp", "g4", "d2", "d2"),
    ("mixp", "drainp", "gatep", "tail", GROUND),
    ("mixn", "drainn", "gaten", "tail", GROUND),
) + tuple((f"m{name}", drain, f"g{name}", source, source) for name, drain, source, _ in UNIT_DEVICES)
# the two-terminal passives: role, node, node (bias nets are AC ground)
RESISTORS = (
    ("rf", "fb", "g1"), ("rdn", "outn", "tapn"), ("rdp", "outp", "tapp"),
    ("rb2", "g2", GROUND), ("rg3", "g3", GROUND), ("rg4", "g4", GROUND),
    ("rgmixp", "gatep", GROUND), ("rgmixn", "gaten", GROUND),
    ("rdmixp", "drainp", GROUND), ("rdmixn", "drainn", GROUND),
) + tuple((f"rg{name}", f"g{name}", GROUND) for name, *_ in UNIT_DEVICES)
CAPACITORS = (
    ("cin", "g1", "rfin"), ("cb", "g2", "d1"), ("cc3", "g3", "d2"), ("cc4", "g4", "d1"),
    ("cmixp", "outp", "gatep"), ("cmixn", "outn", "gaten"),
) + tuple((f"cc{name}", f"g{name}", opposite) for name, _, _, opposite in UNIT_DEVICES)
MOS_FIELDS = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb", "noise")


def spice_number(text):
    """Read a SPICE number with its scale suffix (1.6n, 10k, 2meg)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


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


def coil_losses(fixture):
    """Series loss of each coil for its Q at fqcoil, as bench/fixture.sp draws them."""
    omega_q = 2 * np.pi * fixture["fqcoil"] / fixture["qcoil"]
    return {"rlg": omega_q * fixture["lg"], "rl1n": omega_q * fixture["l1"] / 2,
            "rl1p": omega_q * fixture["l1"] / 2, "rl2": omega_q * fixture["l2"]}


# ---------------------------------------------------------------------------------------------
# The nodal model
# ---------------------------------------------------------------------------------------------

class Network:
    """Nodal admittance matrix of a small-signal network at one frequency."""

    def __init__(self, frequency):
        self.s = 2j * np.pi * frequency
        self.nodes = {}
        self.entries = []

    def index(self, node):
        if node == GROUND:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def add(self, row, column, value):
        i, j = self.index(row), self.index(column)
        if i is not None and j is not None:
            self.entries.append((i, j, value))

    def admittance(self, a, b, y):
        """y between nodes a and b."""
        self.add(a, a, y)
        self.add(b, b, y)
        self.add(a, b, -y)
        self.add(b, a, -y)

    def resistor(self, a, b, ohm):
        self.admittance(a, b, 1 / ohm)

    def capacitor(self, a, b, farad):
        self.admittance(a, b, self.s * farad)

    def vccs(self, out_plus, out_minus, in_plus, in_minus, g):
        """current g (v(in_plus) - v(in_minus)) flowing from out_plus through the source to out_minus."""
        for out, sign_out in ((out_plus, 1), (out_minus, -1)):
            for node, sign_in in ((in_plus, 1), (in_minus, -1)):
                self.add(out, node, sign_out * sign_in * g)

    def transistor(self, drain, gate, source, body, mos):
        """i_d = gm v_gs + gds v_ds + gmbs v_bs, and the reciprocal capacitances of the device."""
        self.vccs(drain, source, gate, source, mos["gm"])
        self.vccs(drain, source, drain, source, mos["gds"])
        self.vccs(drain, source, body, source, mos["gmbs"])
        self.capacitor(gate, source, mos["cgs"])
        self.capacitor(gate, drain, mos["cgd"])
        self.capacitor(gate, body, mos["cgb"])
        self.capacitor(drain, body, mos["cdb"])
        self.capacitor(source, body, mos["csb"])

    def coupled_inductors(self, branches, inductance):
        """Branches (from, to) with the inductance matrix L: branch admittance (sL)^-1."""
        admittance = np.linalg.inv(self.s * np.asarray(inductance, dtype=float))
        for p, (a_from, a_to) in enumerate(branches):
            for q, (b_from, b_to) in enumerate(branches):
                y = admittance[p, q]
                self.add(a_from, b_from, y)
                self.add(a_from, b_to, -y)
                self.add(a_to, b_from, -y)
                self.add(a_to, b_to, y)

    def matrix(self):
        y = np.zeros((len(self.nodes), len(self.nodes)), complex)
        for i, j, value in self.entries:
            y[i, j] += value
        return y


def build_network(p, frequency):
    """The LNA with its coils and mixer load, from the parameters of the block runs.

    p holds: the fixture's coils; each transistor role as gm, gds, gmbs, cgs, cgd, cgb,
    cdb, csb, the balancer's units on or off as the step has them; each resistor and
    capacitor role; 'ground_caps', each resistor's body
    capacitance to the substrate; and 'wiring', the extracted capacitance between nodes.
    """
    net = Network(frequency)
    fixture, loss = p["fixture"], coil_losses(p["fixture"])

    # L_g, and the transformer: each primary half couples to L2 by k / sqrt(2)
    net.coupled_inductors([("pad", "lgloss")], [[fixture["lg"]]])
    half, l2 = fixture["l1"] / 2, fixture["l2"]
    mutual = fixture["kcoil"] / np.sqrt(2) * np.sqrt(half * l2)
    net.coupled_inductors([("tapn", "l1nloss"), (GROUND, "l1ploss"), ("fb", "l2loss")],
                          [[half, 0, mutual], [0, half, mutual], [mutual, mutual, l2]])
    net.resistor("lgloss", "rfin", loss["rlg"])
    net.resistor("l1nloss", GROUND, loss["rl1n"])
    net.resistor("l1ploss", "tapp", loss["rl1p"])
    net.resistor("l2loss", GROUND, loss["rl2"])

    for role, drain, gate, source, body in TRANSISTORS:
        net.transistor(drain, gate, source, body, p[role])
    for role, a, b in RESISTORS:
        net.resistor(a, b, p[role])
    for role, a, b in CAPACITORS:
        net.capacitor(a, b, p[role])
    for role, a, b in (("cdn", "outn", "tapn"), ("cdp", "outp", "tapp")):
        if role in p:
            # C_D across R_D (the outn side's with C_O in it), where the extracted core has it
            net.capacitor(a, b, p[role])
    for (a, b), farad in list(p.get("ground_caps", {}).items()) + list(p.get("wiring", {}).items()):
        net.capacitor(a, b, farad)
    return net


def solve(p, frequency):
    """Node voltages for 1 A into the pad: Z_in at the pad, v(outp) and v(outn)."""
    net = build_network(p, frequency)
    y = net.matrix()
    drive = np.zeros(len(y), complex)
    drive[net.index("pad")] = 1.0
    v = np.linalg.solve(y, drive)
    return v[net.index("pad")], v[net.index("outp")], v[net.index("outn")]


def input_impedance(p, frequency):
    return solve(p, frequency)[0]


def transresistance(p, frequency):
    """A_RO,CL: differential output per ampere into the pad, feedback loop closed."""
    _, outp, outn = solve(p, frequency)
    return outp - outn


def gain(p, frequency):
    """A_V = 2 A_RO,CL / (R_S + Z_in): differential output over half the source EMF."""
    z_in, outp, outn = solve(p, frequency)
    return 2 * (outp - outn) / (SOURCE_OHM + z_in)


def gain_db(p, frequency):
    return 20 * np.log10(np.abs(gain(p, frequency)))


def s11_db(p, frequency):
    z_in = input_impedance(p, frequency)
    return 20 * np.log10(np.abs((z_in - SOURCE_OHM) / (z_in + SOURCE_OHM)))


def imbalance(p, frequency):
    """Amplitude (dB) and signed phase (degrees) imbalance of the two outputs, as the mismatch bench."""
    _, outp, outn = solve(p, frequency)
    ratio = outp / outn
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(-ratio))


def noise_sources(p):
    """Each noise source as (name, node, node, current PSD in A^2/Hz).

    Resistors give 4kT/R at the circuit's temperature, the coil losses included; each
    transistor gives the drain current noise that its block run measured; the source's
    own 50 ohm is kept apart, at 290 K.
    """
    kt = BOLTZMANN * p["temperature"]
    sources = [(name, a, b, 4 * kt / ohm) for name, (a, b), ohm in (
        ("rlg", ("lgloss", "rfin"), coil_losses(p["fixture"])["rlg"]),
        ("rl1n", ("l1nloss", GROUND), coil_losses(p["fixture"])["rl1n"]),
        ("rl1p", ("l1ploss", "tapp"), coil_losses(p["fixture"])["rl1p"]),
        ("rl2", ("l2loss", GROUND), coil_losses(p["fixture"])["rl2"]))]
    sources += [(role, a, b, 4 * kt / p[role]) for role, a, b in RESISTORS]
    sources += [(role, drain, source, p[role]["noise"]) for role, drain, _, source, _ in TRANSISTORS]
    return sources


def noise_figure(p, frequency):
    """F = 1 + (output noise of the LNA's own sources) / (output noise of the 50 ohm source at 290 K).

    One adjoint solve gives every source's transfer to v(outp) - v(outn).
    Returns the noise figure in dB and each source's share of F - 1.
    """
    net = build_network(p, frequency)
    net.resistor("pad", GROUND, SOURCE_OHM)
    y = net.matrix()
    sense = np.zeros(len(y), complex)
    sense[net.index("outp")] += 1.0
    sense[net.index("outn")] -= 1.0
    transfer = np.linalg.solve(y.T, sense)

    def to_output(a, b):
        return (transfer[net.index(a)] if a != GROUND else 0) - (transfer[net.index(b)] if b != GROUND else 0)

    source = 4 * BOLTZMANN * T0 / SOURCE_OHM * np.abs(to_output("pad", GROUND)) ** 2
    shares = {name: psd * np.abs(to_output(a, b)) ** 2 / source for name, a, b, psd in noise_sources(p)}
    return 10 * np.log10(1 + sum(shares.values())), shares


# ---------------------------------------------------------------------------------------------
# Section II's closed forms, the limit of large R_F
# ---------------------------------------------------------------------------------------------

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


def section2_input_impedance(f, p):
    """Equations (10) and (11)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    closed = open_loop_input(s, p) / (1 + feedback_factor(s, p) * open_loop_gain(s, p))
    return 1 / (s * p["cin"]) + s * p["lg"] + closed


def section2_gain(f, p):
    """Equations (12) and (13), as differential output over half the source EMF."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    forward = open_loop_gain(s, p)
    closed = forward / (1 + feedback_factor(s, p) * forward)
    return 2 * closed / (SOURCE_OHM + section2_input_impedance(f, p))


def section2_s11_db(f, p):
    z = section2_input_impedance(f, p)
    return 20 * np.log10(np.abs((z - SOURCE_OHM) / (z + SOURCE_OHM)))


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
        gain_db = 20 * np.log10(np.abs(section2_gain(frequency, p)))
        return np.max(section2_s11_db(frequency, p)) + 0.2 * np.sum(np.maximum(12 - gain_db, 0))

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
    for f, value in zip(frequency, section2_s11_db(frequency, p)):
        print(f"s11 at {f / 1e9:g} GHz = {value:.2f} dB (equations)")


if __name__ == "__main__":
    main(sys.argv[1:])
